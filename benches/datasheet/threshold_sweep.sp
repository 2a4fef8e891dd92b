* gasdpet threshold_sweep: effective threshold against its setting, 2 to 60 fC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gasdpet_channel.spice
.include ../detector.inc
.include ../supply.inc
.param vdd=1.8
.param offset=0.1
.param offset_mid={offset}
.param offset_end={offset}
.param gain_pulse=50f

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xdetector in det detector
xg det stdpulse q={gain_pulse} t0=1u

* threshold DAC through 1 kohm: VTH - VTHREF held, then swept down from 1 to
* 7 us and back up from 7 to 13 us in the sweeps below
vreference refsource 0 {vdd/2}
voffset thsource refsource pwl(0 {offset} 1u {offset} 7u {offset_mid} 13u {offset_end})
rreference refsource vthref 1k
rthreshold thsource vth 1k
cref vthref 0 1p
cth vth 0 1p

* channel and its loads
.include ../loaded_channel.inc

.control
save v(xchannel.cmpp) v(xchannel.cmpn) v(hitbuf) v(vdd)

* G with the threshold far above the pulse
alterparam offset=0.6
reset
tran 0.1n 1.3u 0 1n
let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran baseline avg shaped from=0.9u to=0.99u
meas tran top max shaped from=1u to=1.3u
let g_mv_fc = (top - baseline) * 1000 / 50
set g_mv_fc = "$&g_mv_fc"

* settings where hit rises and where it falls again, at rest: a coarse sweep
* of 200 mV, then 60 mV about its trip point, slowly enough that the
* comparator's delay at small overdrive does not widen the hysteresis
alterparam gain_pulse=0
alterparam offset=0.1
alterparam offset_mid=-0.1
alterparam offset_end=0.1
reset
tran 0.1n 7u 0 1n
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran coarse_time when crossing=0 rise=1 from=1u to=7u
let coarse = 0.1 - (coarse_time - 1u) / 6u * 0.2
let fine_top = coarse + 0.03
let fine_bottom = coarse - 0.03
set fine_top = "$&fine_top"
set fine_bottom = "$&fine_bottom"
alterparam offset=$fine_top
alterparam offset_mid=$fine_bottom
alterparam offset_end=$fine_top
reset
tran 0.1n 13u 0 1n
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran rise_time when crossing=0 rise=1 from=1u to=7u
meas tran fall_time when crossing=0 fall=1 from=7u to=13u
let offset_trip = $fine_top - (rise_time - 1u) / 6u * 0.06
let offset_release = $fine_bottom + (fall_time - 7u) / 6u * 0.06
set offset_trip = "$&offset_trip"
set offset_release = "$&offset_release"

* comparator input at rest, with hit low, 50 and 100 mV above the trip
* setting, and at each setting below
* At the trip setting itself the operating point may leave hit high, so the
* rest value there is extrapolated from the two settings above it. The
* hysteresis and each effective threshold are read as the signal that takes
* the comparator input from one rest value to another.
let above = $offset_trip + 0.05
set above = "$&above"
alterparam offset=$above
reset
op
let rest = v(xchannel.cmpp) - v(xchannel.cmpn)
set rest_above = "$&rest"
let further = $offset_trip + 0.1
set further = "$&further"
alterparam offset=$further
reset
op
let rest = v(xchannel.cmpp) - v(xchannel.cmpn)
let local_slope = ($rest_above - rest) / 0.05
let rest_trip = $rest_above + local_slope * 0.05
let hysteresis_mv = local_slope * ($offset_release - $offset_trip) * 1000
let hysteresis_fc = hysteresis_mv / $g_mv_fc
set rest_trip = "$&rest_trip"
print hysteresis_mv hysteresis_fc

* effective threshold at each setting (10 mV of VTH - VTHREF per fC)
* A setting whose operating point leaves hit high has no rest level with hit
* low, so it prints no figure. The name's suffix is a variable because
* ngspice would otherwise read it as part of the loop variable's name.
set mv_fc = "mv_fc"
foreach millivolts 20 50 100 150 200 300 400 500 600
  let volts = $millivolts * 1e-3
  set volts = "$&volts"
  alterparam offset=$volts
  reset
  op
  let threshold_fc = ($rest_trip - (v(xchannel.cmpp) - v(xchannel.cmpn))) * 1000 / $g_mv_fc
  let hit_state = v(hitbuf) / v(vdd)
  if hit_state < 0.5
    echo "thr_$millivolts$mv_fc = $&threshold_fc"
  else
    echo "error: hit high at the operating point of $millivolts mV, no rest level"
  end
end
echo "gain_mv_fc = $g_mv_fc"
let trip_setting_mv = $offset_trip * 1000
print trip_setting_mv
.endc
.end
