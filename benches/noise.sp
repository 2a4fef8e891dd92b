* gasdpet noise: ENC at 150 pF from .noise, with G, peaking time and input time constant
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
.param offset=0.1
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset={offset}
xdetector in det detector
iprobe det 0 dc 0 ac 1
xq det stdpulse q=50f t0=100n

* channel and its loads
.include loaded_channel.inc

* restorer loop held open
* 1 F on the hold node keeps the operating point balanced while the loop,
* far slower than the signal, cannot answer in the noise band
chold xchannel.xblr.vb 0 1

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(in) v(det)

* G and peaking time from a 50 fC pulse, with the threshold far above it so
* that the comparator's hysteresis current stays out of the peak
alterparam offset=0.6
reset
tran 0.05n 400n 0 0.1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran baseline avg shaped from=50n to=99n
meas tran top max shaped from=100n to=400n
meas tran top_time max_at shaped from=100n to=400n
let g_mv_fc = (top - baseline) * 1000 / 50
let peaking_ns = top_time * 1e9 - 100
set g_mv_fc = "$&g_mv_fc"
print g_mv_fc peaking_ns

* input time constant from the input impedance at 5 MHz, and the noise, at
* the nominal 10 fC threshold
alterparam offset=0.1
reset
ac lin 1 5meg 5meg
let zin = mag(v(in) / ((v(det) - v(in)) / 10))
let tau_in_ns = (10 + zin) * 150e-12 * 1e9
print zin tau_in_ns

* output noise, 1 kHz to 10 GHz, referred to the input in electrons
* The summary count of 1 keeps each device's integrated noise for the split by
* block, which the post script reads from noise_summary.txt.
save all
noise v(xchannel.cmpp, xchannel.cmpn) iprobe dec 20 1k 10g 1
setplot noise2
let enc_e = onoise_total / ($g_mv_fc * 1e-3 / 1e-15) / 1.602e-19
print onoise_total enc_e
print all > noise_summary.txt
.endc
.end
