* gasdpet linearity: preamplifier peak against charge, with the shaper and monitor as loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector

* 0.1 to 1.2 pC, 1 us apart, after 2 us of settling
xq1 det stdpulse q=0.1p t0=2u
xq2 det stdpulse q=0.2p t0=3u
xq3 det stdpulse q=0.4p t0=4u
xq4 det stdpulse q=0.6p t0=5u
xq5 det stdpulse q=0.8p t0=6u
xq6 det stdpulse q=1.0p t0=7u
xq7 det stdpulse q=1.2p t0=8u

* channel and its loads
.include loaded_channel.inc

.control
save v(xchannel.out)
tran 0.1n 8.3u 0 1n

* peak above the baseline just before each pulse
meas tran base1 avg v(xchannel.out) from=1.9u to=1.99u
meas tran top1 max v(xchannel.out) from=2u to=2.3u
meas tran base2 avg v(xchannel.out) from=2.9u to=2.99u
meas tran top2 max v(xchannel.out) from=3u to=3.3u
meas tran base3 avg v(xchannel.out) from=3.9u to=3.99u
meas tran top3 max v(xchannel.out) from=4u to=4.3u
meas tran base4 avg v(xchannel.out) from=4.9u to=4.99u
meas tran top4 max v(xchannel.out) from=5u to=5.3u
meas tran base5 avg v(xchannel.out) from=5.9u to=5.99u
meas tran top5 max v(xchannel.out) from=6u to=6.3u
meas tran base6 avg v(xchannel.out) from=6.9u to=6.99u
meas tran top6 max v(xchannel.out) from=7u to=7.3u
meas tran base7 avg v(xchannel.out) from=7.9u to=7.99u
meas tran top7 max v(xchannel.out) from=8u to=8.3u
let charge = vector(7)
let charge[0] = 0.1
let charge[1] = 0.2
let charge[2] = 0.4
let charge[3] = 0.6
let charge[4] = 0.8
let charge[5] = 1.0
let charge[6] = 1.2
let peak = vector(7)
let peak[0] = top1
let peak[1] = top2
let peak[2] = top3
let peak[3] = top4
let peak[4] = top5
let peak[5] = top6
let peak[6] = top7
let base = vector(7)
let base[0] = base1
let base[1] = base2
let base[2] = base3
let base[3] = base4
let base[4] = base5
let base[5] = base6
let base[6] = base7
let height = peak - base

* least-squares line through the origin, worst deviation against it
let slope = mean(height * charge) / mean(charge * charge)
let deviation = abs(height - slope * charge) / (slope * charge)
let nonlin_pct = vecmax(deviation) * 100
let gain_mv_pc = slope * 1000
print gain_mv_pc nonlin_pct
.endc
.end
