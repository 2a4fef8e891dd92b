* gasdpet rate: baseline shift under 1 pC pulses at 5 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
* The threshold sits far above the 50 fC pulse, so G is read without the
* comparator's hysteresis current in it.
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.6
xdetector in det detector

* 50 fC for G, then twenty 1 pC pulses every 200 ns from 3 us
xg det stdpulse q=50f t0=1u
xp1 det stdpulse q=1p t0=3.0u
xp2 det stdpulse q=1p t0=3.2u
xp3 det stdpulse q=1p t0=3.4u
xp4 det stdpulse q=1p t0=3.6u
xp5 det stdpulse q=1p t0=3.8u
xp6 det stdpulse q=1p t0=4.0u
xp7 det stdpulse q=1p t0=4.2u
xp8 det stdpulse q=1p t0=4.4u
xp9 det stdpulse q=1p t0=4.6u
xp10 det stdpulse q=1p t0=4.8u
xp11 det stdpulse q=1p t0=5.0u
xp12 det stdpulse q=1p t0=5.2u
xp13 det stdpulse q=1p t0=5.4u
xp14 det stdpulse q=1p t0=5.6u
xp15 det stdpulse q=1p t0=5.8u
xp16 det stdpulse q=1p t0=6.0u
xp17 det stdpulse q=1p t0=6.2u
xp18 det stdpulse q=1p t0=6.4u
xp19 det stdpulse q=1p t0=6.6u
xp20 det stdpulse q=1p t0=6.8u

* channel and its loads
.include loaded_channel.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(xchannel.outp) v(xchannel.outn) v(xchannel.xblr.vb)
tran 0.1n 7u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)

* G after 1 us of settling
meas tran gain_base avg shaped from=0.9u to=0.99u
meas tran gain_top max shaped from=1u to=1.3u
let g_mv_fc = (gain_top - gain_base) * 1000 / 50

* baseline and the restorer's ripple at rest, and the baseline before each of
* the last five pulses
meas tran rest avg shaped from=2.8u to=2.98u
meas tran ripple pp shaped from=2u to=2.98u
let ripple_mv = ripple * 1000
meas tran before16 avg shaped from=5.985u to=5.998u
meas tran before17 avg shaped from=6.185u to=6.198u
meas tran before18 avg shaped from=6.385u to=6.398u
meas tran before19 avg shaped from=6.585u to=6.598u
meas tran before20 avg shaped from=6.785u to=6.798u
let before = vector(5)
let before[0] = before16
let before[1] = before17
let before[2] = before18
let before[3] = before19
let before[4] = before20
let shift = abs(before - rest)
let shift_mv = vecmax(shift) * 1000
let shift_fc = shift_mv / g_mv_fc

* share of the period with the shaper output above zero
let positive = (v(xchannel.outp) - v(xchannel.outn)) gt 0
meas tran positive_fraction avg positive from=6.6u to=6.8u
print g_mv_fc shift_mv shift_fc positive_fraction ripple_mv
.endc
.end
