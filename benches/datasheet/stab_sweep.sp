* gasdpet stab_sweep: preamplifier phase margin against the detector capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gasdpet_bias.spice
.include ../../cells/gasdpet_preamp.spice
.include ../../cells/gasdpet_monitor.spice
.include ../../cells/gasdpet_shaper.spice
.include ../../cells/gasdpet_blr.spice
.include ../../cells/gasdpet_thresh.spice
.include ../../cells/gasdpet_comp.spice
.include ../detector.inc
.include ../supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector

* channel with the probe between out and fb
xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd 0 gasdpet_bias
xpa in out fb ref refout reffb ib_pa vdd 0 gasdpet_preamp
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0
vprobereplica reffb refout dc 0 ac 0
iprobereplica 0 reffb dc 0 ac 0
xmon out mon ib_mon vdd 0 gasdpet_monitor
xsh out ref sump sumn outp outn outp outn outp outn cmpp cmpn vocm ib_sh vdd 0 gasdpet_shaper
xblr outp outn sump sumn vocm ib_blr vdd 0 0 gasdpet_blr
xth vth vthref cmpp cmpn ib_th vdd 0 gasdpet_thresh
xcmp cmpp cmpn hit ib_cmp vdd 0 low gasdpet_comp
cmon mon 0 5p
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

* wire loads as in the channel
cw_in in 0 150f
cw_out out 0 40f
cw_ref ref 0 20f

.control
save out fb vprobe#branch

* loop gain from a voltage and a current injection at each capacitance, 0 pF
* being the input open
* The names' suffixes are variables because ngspice would otherwise read them
* as part of the loop variable's name. destroy all restarts the plot names.
set pf_deg = "pf_deg"
set pf_mhz = "pf_mhz"
op
foreach picofarads 0 1 2 3 5 7 10 15 20 30 50 100 150 220 330
  let farads = $picofarads * 1e-12 + 1e-18
  alter @c.xdetector.cdet[capacitance]=$&farads
  alter iprobe acmag=0
  alter vprobe acmag=1
  ac dec 40 1k 10g
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 10g
  let tv = -ac1.v(out)/ac1.v(fb)
  let ti = ac2.i(vprobe)/(1-ac2.i(vprobe))
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * A failed meas leaves its sentinel in place, and the figure is then not printed.
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  let phase = 1e9
  if ugf > 0
    meas ac phase find loop_deg at=$&ugf
  end
  if phase < 1e8
    let pm = 180+phase
    let ugf_mhz = ugf/1e6
    echo "pm_$picofarads$pf_deg = $&pm"
    echo "ugf_$picofarads$pf_mhz = $&ugf_mhz"
  else
    echo "error: loop at $picofarads pF has no unity-gain crossover"
  end
  destroy all
end
.endc
.end
