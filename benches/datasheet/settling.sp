* gasdpet settling: restorer from power-up, and the idle power of each block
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

* bench, everything ramping up together as in the function bench
xsupply vdd 0 supply level={vdd} start=0
xbiassource ibias 0 bias_source start=0
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1 start=0
xdetector in det detector
idark det 0 pwl(0 0 10u 2u)

* the channel of cells/gasdpet_channel.spice, each block on its own 0 V meter
* from VDD
* Keep this copy in step with the channel. It exists only so that each
* block's supply current can be read.
vmeter_bias vdd vdd_bias 0
vmeter_pa vdd vdd_pa 0
vmeter_mon vdd vdd_mon 0
vmeter_sh vdd vdd_sh 0
vmeter_blr vdd vdd_blr 0
vmeter_th vdd vdd_th 0
vmeter_cmp vdd vdd_cmp 0
xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd_bias 0 gasdpet_bias
xpa in out out ref refout refout ib_pa vdd_pa 0 gasdpet_preamp
xmon out mon ib_mon vdd_mon 0 gasdpet_monitor
xsh out ref sump sumn outp outn outp outn outp outn cmpp cmpn vocm ib_sh vdd_sh 0 gasdpet_shaper
xblr outp outn sump sumn vocm ib_blr vdd_blr 0 0 gasdpet_blr
xth vth vthref cmpp cmpn ib_th vdd_th 0 gasdpet_thresh
xcmp cmpp cmpn hit ib_cmp vdd_cmp 0 low gasdpet_comp

* wire loads as in the channel
cw_in in 0 150f
cw_out out 0 40f
cw_ref ref 0 20f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_cmpp cmpp 0 20f
cw_cmpn cmpn 0 20f
cw_hit hit 0 10f
cw_vocm vocm 0 30f
cw_mon mon 0 20f

* loads
cmon mon 0 5p
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

.control
save v(vdd) v(xblr.vb) v(vocm) v(cmpp) v(cmpn) v(hitbuf) v(ibias) v.xsupply.vregulator#branch vmeter_bias#branch vmeter_pa#branch vmeter_mon#branch vmeter_sh#branch vmeter_blr#branch vmeter_th#branch vmeter_cmp#branch
tran 1n 30u 0 2n

* restorer hold node and its settling, as in the function bench
* A hold node that never reaches its final value leaves the sentinel in place.
meas tran vb_final avg v(xblr.vb) from=29u to=29.9u
let vb_settle = -1
meas tran vb_settle when v(xblr.vb)=vb_final-0.01 rise=1
let vb_settle_us = vb_settle * 1e6
meas tran vocm_final avg v(vocm) from=29u to=29.9u
let vb_offset_mv = (vb_final - vocm_final) * 1000
let shaped = v(cmpp) - v(cmpn)
meas tran rest avg shaped from=29u to=29.9u
let rest_mv = rest * 1000
print vb_settle_us vb_offset_mv rest_mv

* hits during power-up and settling
let high = v(hitbuf) gt 0.5*v(vdd)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let settle_hits = floor(mean(rises) * length(rises) + 0.5)
print settle_hits

* idle power of each block over the function bench's window
* Each block's share holds its own 10 uA reference, which the bias block's
* mirrors pull from that block's supply pin. The bias share holds the IBIAS
* input, 20 uA at V(ibias), as the function bench counts it. power_mw is the
* function bench's figure, taken at the regulator, so it also holds the HIT
* buffer.
meas tran supply_level avg v(vdd) from=29u to=29.9u
meas tran bias_level avg v(ibias) from=29u to=29.9u
meas tran total_current avg i(v.xsupply.vregulator) from=29u to=29.9u
meas tran bias_current avg i(vmeter_bias) from=29u to=29.9u
meas tran preamp_current avg i(vmeter_pa) from=29u to=29.9u
meas tran monitor_current avg i(vmeter_mon) from=29u to=29.9u
meas tran shaper_current avg i(vmeter_sh) from=29u to=29.9u
meas tran restorer_current avg i(vmeter_blr) from=29u to=29.9u
meas tran threshold_current avg i(vmeter_th) from=29u to=29.9u
meas tran comparator_current avg i(vmeter_cmp) from=29u to=29.9u
let power_bias_mw = (bias_current * supply_level + 20u * bias_level) * 1000
let power_preamp_mw = preamp_current * supply_level * 1000
let power_monitor_mw = monitor_current * supply_level * 1000
let power_shaper_mw = shaper_current * supply_level * 1000
let power_restorer_mw = restorer_current * supply_level * 1000
let power_threshold_mw = threshold_current * supply_level * 1000
let power_comparator_mw = comparator_current * supply_level * 1000
let power_channel_mw = power_bias_mw + power_preamp_mw + power_monitor_mw + power_shaper_mw + power_restorer_mw + power_threshold_mw + power_comparator_mw
let power_mw = (-total_current * supply_level + 20u * bias_level) * 1000
print power_bias_mw power_preamp_mw power_monitor_mw power_shaper_mw power_restorer_mw power_threshold_mw power_comparator_mw power_channel_mw power_mw

* waveforms on one time scale
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let hold = v(xblr.vb)
let common = v(vocm)
wrdata settling.txt supply hold common shaped
.endc
.end
