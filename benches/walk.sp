* gasdpet walk: hit times of 0.1 to 2 pC with the threshold at 10 fC equivalent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8
.param offset=0.1
.param gain_pulse=50f
.param charge_scale=0

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset={offset}
xdetector in det detector
xg det stdpulse q={gain_pulse} t0=2u
xq1 det stdpulse q={0.1p*charge_scale} t0=2u
xq2 det stdpulse q={0.2p*charge_scale} t0=3u
xq3 det stdpulse q={0.5p*charge_scale} t0=4u
xq4 det stdpulse q={1p*charge_scale} t0=5u
xq5 det stdpulse q={2p*charge_scale} t0=6u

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

* G from a 50 fC pulse after 2 us of settling, with the threshold far above
* it so that the comparator's hysteresis current stays out of the peak
alterparam offset=0.6
reset
tran 0.1n 2.3u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran baseline avg shaped from=1.9u to=1.99u
meas tran top max shaped from=2u to=2.3u
let g_mv_fc = (top - baseline) * 1000 / 50
set g_mv_fc = "$&g_mv_fc"

* threshold at 10 fC equivalent, then the five charges
let offset_set = 10 * $g_mv_fc * 1e-3 / $slope
set offset_set = "$&offset_set"
alterparam offset=$offset_set
alterparam gain_pulse=0
alterparam charge_scale=1
reset
tran 0.1n 6.3u 0 1n
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran hit1 when crossing=0 rise=1 from=2u to=2.3u
meas tran hit2 when crossing=0 rise=1 from=3u to=3.3u
meas tran hit3 when crossing=0 rise=1 from=4u to=4.3u
meas tran hit4 when crossing=0 rise=1 from=5u to=5.3u
meas tran hit5 when crossing=0 rise=1 from=6u to=6.3u
let t_0p1_ns = (hit1 - 2u) * 1e9
let t_0p2_ns = (hit2 - 3u) * 1e9
let t_0p5_ns = (hit3 - 4u) * 1e9
let t_1p0_ns = (hit4 - 5u) * 1e9
let t_2p0_ns = (hit5 - 6u) * 1e9
let times = vector(5)
let times[0] = t_0p1_ns
let times[1] = t_0p2_ns
let times[2] = t_0p5_ns
let times[3] = t_1p0_ns
let times[4] = t_2p0_ns
let walk_ns = vecmax(times) - vecmin(times)
let gain_mv_fc = $g_mv_fc
let slope_mv_per_v = $slope * 1000
let offset_mv = $offset_set * 1000
print gain_mv_fc slope_mv_per_v offset_mv t_0p1_ns t_0p2_ns t_0p5_ns t_1p0_ns t_2p0_ns walk_ns
.endc
.end
