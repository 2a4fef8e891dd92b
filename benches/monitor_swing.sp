* gasdpet monitor_swing: MON against the preamplifier's output for a 2 pC pulse
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_monitor.spice
.include supply.inc
.param vdd=1.8

xsupply vdd 0 supply level={vdd}

* bias unit: 10 uA sink with the copy's output resistance and pin capacitance
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* preamplifier output: 0.6 V at idle, 0.45 V up in about 5 ns from 2 us, then
* its 36 ns decay, through 1 kohm (its output impedance near 10 MHz)
vpreamp preamp 0 exp(0.6 1.05 2u 1n 2.01u 36n)
rpreamp preamp in 1k

cmon mon 0 5p

xmon in mon ib vdd 0 gasdpet_monitor

.control
save v(in) v(mon)
tran 0.1n 2.3u 0 0.5n
meas tran in_base avg v(in) from=1.9u to=2u
meas tran mon_base avg v(mon) from=1.9u to=2u
meas tran in_top max v(in) from=2u to=2.2u
meas tran mon_top max v(mon) from=2u to=2.2u
let in_swing_mv = (in_top - in_base) * 1000
let mon_swing_mv = (mon_top - mon_base) * 1000
let mon_idle_v = mon_base
let ratio_pct = (mon_top - mon_base) / (in_top - in_base) * 100
print in_swing_mv mon_swing_mv mon_idle_v ratio_pct
.endc
.end
