* gasdpet model bench: the comparator's delay against overdrive into a buf_2
.include corner.inc
.include rest.inc
.param rest=-20m

xsupply vdd 0 supply level={vdd}

* bias unit: 10 uA sink with the copy's output resistance and pin capacitance
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* shaper outputs behind the channel's 8.8 kohm output resistors, at rest
* between steps of 2 to 500 mV every 400 ns, each held for 200 ns
* The rest is set so that v(cmpp,cmpn) idles where it does in the channel at
* the walk threshold, because the comparator recovers more slowly from a
* deeper rest and the two-pole model does not see that.
vrestnode restnode 0 {rest_node}
vcommon common 0 {vdd/2}
vhalfp shaperp common pwl(0n {rest/2} 1000n {rest/2} 1001n 1m 1200n 1m 1201n {rest/2} 1400n {rest/2} 1401n 2.5m 1600n 2.5m 1601n
+ {rest/2} 1800n {rest/2} 1801n 5m 2000n 5m 2001n {rest/2} 2200n {rest/2} 2201n 10m 2400n 10m 2401n {rest/2}
+ 2600n {rest/2} 2601n 25m 2800n 25m 2801n {rest/2} 3000n {rest/2} 3001n 50m 3200n 50m 3201n {rest/2} 3400n
+ {rest/2} 3401n 100m 3600n 100m 3601n {rest/2} 3800n {rest/2} 3801n 250m 4000n 250m 4001n {rest/2})
vhalfn common shapern pwl(0n {rest/2} 1000n {rest/2} 1001n 1m 1200n 1m 1201n {rest/2} 1400n {rest/2} 1401n 2.5m 1600n 2.5m 1601n
+ {rest/2} 1800n {rest/2} 1801n 5m 2000n 5m 2001n {rest/2} 2200n {rest/2} 2201n 10m 2400n 10m 2401n {rest/2}
+ 2600n {rest/2} 2601n 25m 2800n 25m 2801n {rest/2} 3000n {rest/2} 3001n 50m 3200n 50m 3201n {rest/2} 3400n
+ {rest/2} 3401n 100m 3600n 100m 3601n {rest/2} 3800n {rest/2} 3801n 250m 4000n 250m 4001n {rest/2})
xrop shaperp cmpp 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
xron shapern cmpn 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
cwp cmpp 0 20f
cwn cmpn 0 20f

xcmp cmpp cmpn hit ib vdd 0 low gasdpet_comp
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

.control
save v(shaperp) v(shapern) v(cmpp) v(cmpn) v(hitbuf) v(vdd) v(restnode)

* rest drive less the hysteresis current's drop in the input resistors
op
let shift = (v(cmpp) - v(cmpn)) - (v(shaperp) - v(shapern))
let drive_rest = v(restnode) - shift
set drive_rest = "$&drive_rest"
alterparam rest=$drive_rest
reset

tran 0.02n 4.2u 0 0.05n
let drive = v(shaperp) - v(shapern)
let node = v(cmpp) - v(cmpn)
let output = v(hitbuf) / v(vdd)
linearize drive node output
set wr_singlescale
set wr_vecnames
wrdata comparator.txt drive node output
.endc
.end
