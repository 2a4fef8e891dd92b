* gasdpet comp_delay: comparator delay at 10 mV of overdrive into a buf_2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_comp.spice
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}

* bias unit: 10 uA sink with the copy's output resistance and pin capacitance
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* shaper outputs: VDD/2 plus or minus half the difference, behind the
* shaper's 8.8 kohm output resistors; -20 mV while the bias timer runs, then
* a 1 ns step to +10 mV at 25 us
vcommon common 0 {vdd/2}
vhalfp shaperp common pwl(0 -10m 25u -10m 25.001u 5m)
vhalfn common shapern pwl(0 -10m 25u -10m 25.001u 5m)
xrop shaperp cmpp 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
xron shapern cmpn 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
cwp cmpp 0 20f
cwn cmpn 0 20f

* A breakpoint every 0.05 ns for the 100 ns after the step: a small tmax
* would hold the whole 25 us run to that step, and a coarse one misplaces
* the crossings by up to a nanosecond.
vfine fine 0 pulse(0 1 25u 0.05n 0.05n 0.05n 0.2n)
rfine fine 0 1meg

xcmp cmpp cmpn hit ib vdd 0 low gasdpet_comp
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

.control
save v(shaperp) v(shapern) v(hit) v(hitbuf) v(vdd)
tran 0.1n 25.1u 0 5n
let drive = v(shaperp) - v(shapern)
let crossing = v(hitbuf) - 0.5 * v(vdd)
meas tran enabled find v(hitbuf) at=24.9u
meas tran t_in when drive=-5m rise=1 from=24u
meas tran t_out when crossing=0 rise=1 from=24.9u
let delay_ns = (t_out - t_in) * 1e9
let hit_before_v = enabled
print delay_ns hit_before_v
.endc
.end
