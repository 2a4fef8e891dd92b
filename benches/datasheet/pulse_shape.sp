* gasdpet pulse_shape: comparator input at 0.1, 0.5 and 2 pC with the nominal threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gasdpet_channel.spice
.include ../detector.inc
.include ../supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector
xq1 det stdpulse q=0.1p t0=2u
xq2 det stdpulse q=0.5p t0=3u
xq3 det stdpulse q=2p t0=4u

* channel and its loads
.include ../loaded_channel.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(hitbuf) v(vdd)
tran 0.1n 4.4u 0 0.5n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran rest avg shaped from=1.9u to=1.99u
let rest_mv = rest * 1000
print rest_mv

* peak and peaking time of each pulse
meas tran top1 max shaped from=2u to=2.4u
meas tran top1_time max_at shaped from=2u to=2.4u
meas tran top2 max shaped from=3u to=3.4u
meas tran top2_time max_at shaped from=3u to=3.4u
meas tran top3 max shaped from=4u to=4.4u
meas tran top3_time max_at shaped from=4u to=4.4u
let peak_0p1_mv = (top1 - rest) * 1000
let peak_0p5_mv = (top2 - rest) * 1000
let peak_2p0_mv = (top3 - rest) * 1000
let peaking_0p1_ns = (top1_time - 2u) * 1e9
let peaking_0p5_ns = (top2_time - 3u) * 1e9
let peaking_2p0_ns = (top3_time - 4u) * 1e9
print peak_0p1_mv peak_0p5_mv peak_2p0_mv peaking_0p1_ns peaking_0p5_ns peaking_2p0_ns

* undershoot after 2 pC
meas tran dip min shaped from=4u to=4.4u
meas tran dip_time min_at shaped from=4u to=4.4u
let undershoot_2p0_mv = (dip - rest) * 1000
let undershoot_2p0_ns = (dip_time - 4u) * 1e9
print undershoot_2p0_mv undershoot_2p0_ns

* hit edges at the buffer output
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran rise1 when crossing=0 rise=1 from=2u to=2.4u
meas tran fall1 when crossing=0 fall=1 from=2u to=2.4u
meas tran rise2 when crossing=0 rise=1 from=3u to=3.4u
meas tran fall2 when crossing=0 fall=1 from=3u to=3.4u
meas tran rise3 when crossing=0 rise=1 from=4u to=4.4u
meas tran fall3 when crossing=0 fall=1 from=4u to=4.4u
let hit_0p1_ns = (rise1 - 2u) * 1e9
let hit_0p5_ns = (rise2 - 3u) * 1e9
let hit_2p0_ns = (rise3 - 4u) * 1e9
let width_0p1_ns = (fall1 - rise1) * 1e9
let width_0p5_ns = (fall2 - rise2) * 1e9
let width_2p0_ns = (fall3 - rise3) * 1e9
print hit_0p1_ns hit_0p5_ns hit_2p0_ns width_0p1_ns width_0p5_ns width_2p0_ns

* waveforms on one time scale
set wr_singlescale
set wr_vecnames
let hit_v = v(hitbuf)
wrdata pulse_shape.txt shaped hit_v
.endc
.end
