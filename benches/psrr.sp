* gasdpet psrr: supply ripple at the comparator input, in fC at this corner's G
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8
.param ripple_hz=1meg
.param ripple_amp=0
.param gain_pulse=50f

* regulator with 10 mV of ripple from 3 us, behind the bench's 0.2 ohm and 100 nF
vregulator source 0 dc {vdd} sin({vdd} {ripple_amp} {ripple_hz} 3u)
rsource source vdd 0.2
cdecouple vdd 0 100n

* The threshold sits far above the ripple, so the comparator never switches
* and its hysteresis current stays out of the measured waveform.
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.6
xdetector in det detector
xg det stdpulse q={gain_pulse} t0=2u

* channel and its loads
.include loaded_channel.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(vdd) v(in)

* G from a 50 fC pulse, no ripple
tran 0.1n 2.3u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran baseline avg shaped from=1.9u to=1.99u
meas tran top max shaped from=2u to=2.3u
let g_mv_fc = (top - baseline) * 1000 / 50
set g_mv_fc = "$&g_mv_fc"

* 1 MHz, measured over the last three periods
alterparam gain_pulse=0
alterparam ripple_amp=10m
alterparam ripple_hz=1meg
reset
tran 0.1n 9u 0 2n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran mean_1mhz avg shaped from=6u to=9u
meas tran high_1mhz max shaped from=6u to=9u
meas tran low_1mhz min shaped from=6u to=9u
meas tran vdd_high_1mhz max v(vdd) from=6u to=9u
meas tran vdd_low_1mhz min v(vdd) from=6u to=9u
let deviation_1mhz = max(high_1mhz - mean_1mhz, mean_1mhz - low_1mhz)
let ripple_1mhz_fc = deviation_1mhz * 1000 / $g_mv_fc
let vdd_pp_1mhz_mv = (vdd_high_1mhz - vdd_low_1mhz) * 1000
set ripple_1mhz = "$&ripple_1mhz_fc"
set vdd_pp_1mhz = "$&vdd_pp_1mhz_mv"

* 10 MHz, measured over the last 20 periods
alterparam ripple_hz=10meg
reset
tran 0.1n 6u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran mean_10mhz avg shaped from=4u to=6u
meas tran high_10mhz max shaped from=4u to=6u
meas tran low_10mhz min shaped from=4u to=6u
meas tran vdd_high_10mhz max v(vdd) from=4u to=6u
meas tran vdd_low_10mhz min v(vdd) from=4u to=6u
let deviation_10mhz = max(high_10mhz - mean_10mhz, mean_10mhz - low_10mhz)
let ripple_10mhz_fc = deviation_10mhz * 1000 / $g_mv_fc
let vdd_pp_10mhz_mv = (vdd_high_10mhz - vdd_low_10mhz) * 1000

let gain_mv_fc = $g_mv_fc
let ripple_1mhz_fc = $ripple_1mhz
let vdd_pp_1mhz_mv = $vdd_pp_1mhz
print gain_mv_fc ripple_1mhz_fc ripple_10mhz_fc vdd_pp_1mhz_mv vdd_pp_10mhz_mv
.endc
.end
