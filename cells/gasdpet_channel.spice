* gasdpet channel: the blocks joined, with estimated wire loads
.subckt gasdpet_channel in mon hit vth vthref ibias vdd vss

* bias
xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd vss gasdpet_bias

* front end
xpa in out out ref refout refout ib_pa vdd vss gasdpet_preamp
xmon out mon ib_mon vdd vss gasdpet_monitor

* main amplifier, loops closed
xsh out ref sump sumn outp outn outp outn outp outn cmpp cmpn vocm ib_sh vdd vss gasdpet_shaper

* discriminator
xblr outp outn sump sumn vocm ib_blr vdd vss supply_low gasdpet_blr
xth vth vthref cmpp cmpn ib_th vdd vss gasdpet_thresh
xcmp cmpp cmpn hit ib_cmp vdd vss supply_low gasdpet_comp

* wire loads between blocks
* estimates for a channel about 150 um by 400 um, at about 0.1 fF/um of
* metal 2 to 3 over substrate; the input bus from the pad is longer. The
* drawn cells' own wiring comes from their extraction, so these stay only for
* the nets that run between blocks.
cw_in in vss 150f
cw_out out vss 40f
cw_ref ref vss 20f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_sump sump vss 15f
cw_sumn sumn vss 15f
cw_cmpp cmpp vss 20f
cw_cmpn cmpn vss 20f
cw_hit hit vss 10f
cw_vocm vocm vss 30f
cw_mon mon vss 20f
.ends gasdpet_channel
