* gasdpet model bench: the channel's shape, rest levels and hit times
.include corner.inc
.param offset=0.1
.param gain_pulse=50f
.param clip_pulse=2p
.param charge_scale=0
.param large_scale=0

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset={offset}
xdetector in det detector
xg det stdpulse q={gain_pulse} t0=2u
xclip det stdpulse q={clip_pulse} t0=2.5u
xq1 det stdpulse q={0.1p*charge_scale} t0=2u
xq2 det stdpulse q={0.2p*charge_scale} t0=3u
xq3 det stdpulse q={0.5p*charge_scale} t0=4u
xq4 det stdpulse q={1p*charge_scale} t0=5u
xq5 det stdpulse q={2p*charge_scale} t0=6u

* HIT falls on the slow tail of the pulse, where the simulator would take 1 ns
* steps. The grid's corners hold the step at 0.1 ns from 25 to 75 ns after
* each walk pulse.
.include grid.inc
xq10 det stdpulse q={10p*large_scale} t0=2u
xq100 det stdpulse q={100p*large_scale} t0=2.5u
.include loaded.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(xchannel.outp) v(xchannel.outn) v(xchannel.xblr.vb) v(xchannel.vocm) v(hitbuf) v(vdd) v(in) v(xchannel.out) v(xchannel.ref)

* rest levels at two settings, for the threshold stage's slope and offset
op
let rest_low = v(xchannel.cmpp) - v(xchannel.cmpn)
let hold_rest = v(xchannel.xblr.vb) - v(xchannel.vocm)
set rest_low = "$&rest_low"
set hold_rest = "$&hold_rest"
alterparam offset=0.2
reset
op
let rest_high = v(xchannel.cmpp) - v(xchannel.cmpn)
set rest_high = "$&rest_high"

* 50 fC for G and the shape, 2 pC for the clipped range; the threshold is
* far above 50 fC so that the hysteresis current stays out of its peak
alterparam offset=0.6
reset
tran 0.05n 2.8u 0 0.5n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
let sense = v(xchannel.outp) - v(xchannel.outn)
meas tran baseline avg shaped from=1.9u to=1.99u
meas tran top max shaped from=2u to=2.3u
let g_mv_fc = (top - baseline) * 1000 / 50
set g_mv_fc = "$&g_mv_fc"
linearize shaped sense
set wr_singlescale
set wr_vecnames
wrdata response.txt shaped sense

* threshold at 10 fC equivalent, then the five charges as the walk bench runs them
let offset_set = 10 * $g_mv_fc * 1e-3 / (($rest_low - $rest_high) / 0.1)
set offset_set = "$&offset_set"
alterparam offset=$offset_set
alterparam gain_pulse=0
alterparam clip_pulse=0
alterparam charge_scale=1
reset
tran 0.1n 6.3u 0 1n
let crossing = v(hitbuf) - 0.5 * v(vdd)
let walkshaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran rest_walk_v avg walkshaped from=1.5u to=1.99u
meas tran hit1 when crossing=0 rise=1 from=2u to=2.3u
meas tran hit2 when crossing=0 rise=1 from=3u to=3.3u
meas tran hit3 when crossing=0 rise=1 from=4u to=4.3u
meas tran hit4 when crossing=0 rise=1 from=5u to=5.3u
meas tran hit5 when crossing=0 rise=1 from=6u to=6.3u
meas tran fall1 when crossing=0 fall=1 from=2u to=2.3u
meas tran fall2 when crossing=0 fall=1 from=3u to=3.3u
meas tran fall3 when crossing=0 fall=1 from=4u to=4.3u
meas tran fall4 when crossing=0 fall=1 from=5u to=5.3u
meas tran fall5 when crossing=0 fall=1 from=6u to=6.3u
let t_0p1_ns = (hit1 - 2u) * 1e9
let t_0p2_ns = (hit2 - 3u) * 1e9
let t_0p5_ns = (hit3 - 4u) * 1e9
let t_1p0_ns = (hit4 - 5u) * 1e9
let t_2p0_ns = (hit5 - 6u) * 1e9
let f_0p1_ns = (fall1 - 2u) * 1e9
let f_0p2_ns = (fall2 - 3u) * 1e9
let f_0p5_ns = (fall3 - 4u) * 1e9
let f_1p0_ns = (fall4 - 5u) * 1e9
let f_2p0_ns = (fall5 - 6u) * 1e9
let rest_low_v = $rest_low
let rest_high_v = $rest_high
let hold_rest_v = $hold_rest
let gain_mv_fc = $g_mv_fc
let offset_v = $offset_set
print rest_low_v rest_high_v hold_rest_v gain_mv_fc offset_v rest_walk_v t_0p1_ns t_0p2_ns t_0p5_ns t_1p0_ns t_2p0_ns
print f_0p1_ns f_0p2_ns f_0p5_ns f_1p0_ns f_2p0_ns
let walkhit = v(hitbuf) / v(vdd)
wrdata walk_hit.txt walkhit walkshaped

* 10 and 100 pC at the same threshold, for HIT's width after an overload
alterparam charge_scale=0
alterparam large_scale=1
reset
tran 0.1n 4.5u 0 1n
let largeshaped = v(xchannel.cmpp) - v(xchannel.cmpn)
let largesense = v(xchannel.outp) - v(xchannel.outn)
let largehold = v(xchannel.xblr.vb) - v(xchannel.vocm)
let largehit = v(hitbuf) / v(vdd)
let largeinput = v(in)
let largepreamp = v(xchannel.out) - v(xchannel.ref)
wrdata large.txt largeshaped largesense largehold largehit largepreamp largeinput
.endc
.end
