* gasdpet threshold: effective threshold of one mismatch sample at the nominal setting
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8
.param offset=0.1
.param offset_end={offset}
.param gain_pulse=50f

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xdetector in det detector
xg det stdpulse q={gain_pulse} t0=1u

* threshold DAC through 1 kohm, VTH swept down from 1 us to 6 us in the last run
vreference refsource 0 {vdd/2}
voffset thsource refsource pwl(0 {offset} 1u {offset} 6u {offset_end})
rreference refsource vthref 1k
rthreshold thsource vth 1k
cref vthref 0 1p
cth vth 0 1p

* channel and its loads
.include loaded_channel.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(hitbuf) v(vdd)

* threshold stage slope at rest
op
let rest_low = v(xchannel.cmpp) - v(xchannel.cmpn)
set rest_low = "$&rest_low"
alterparam offset=0.2
reset
op
let slope = ($rest_low - (v(xchannel.cmpp) - v(xchannel.cmpn))) / 0.1
set slope = "$&slope"

* G of this sample
alterparam offset=0.6
reset
tran 0.1n 1.3u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran baseline avg shaped from=0.9u to=0.99u
meas tran top max shaped from=1u to=1.3u
let g_mv_fc = (top - baseline) * 1000 / 50
set g_mv_fc = "$&g_mv_fc"

* trip point: VTH swept from 600 mV to -400 mV above VTHREF at rest
alterparam offset_end=-0.4
alterparam gain_pulse=0
reset
tran 0.1n 6u 0 1n
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran trip_time when crossing=0 rise=1 from=1u to=6u
let trip = 0.6 - (trip_time - 1u) / 5u * 1.0
let thr_fc = $slope * (0.1 - trip) / ($g_mv_fc * 1e-3)
let gain_mv_fc = $g_mv_fc
let trip_mv = trip * 1000
print gain_mv_fc trip_mv thr_fc
.endc
.end
