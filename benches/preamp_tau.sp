* gasdpet preamp_tau: input time constant of the preamplifier alone

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_preamp.spice
.include detector.inc
.include supply.inc

xsupply vdd 0 supply level={vdd}

* bias unit: 10 uA sink with the copy's output resistance and pin capacitance
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* detector, probed by an AC current into its node
xdetector in det detector idark=2u
iprobe det 0 dc 0 ac 1

* loads
* out drives the shaper's two followers, the monitor and the wire to them,
* about 1.0 pF in all; ref drives one follower gate
cout out 0 1p
cref ref 0 20f

xpa in out out ref refout refout ib vdd 0 gasdpet_preamp

.control
save v(in) v(det)
ac lin 1 10meg 10meg
let zin = mag(v(in) / ((v(det) - v(in)) / 10))
let tau_in_ns = (10 + zin) * 150e-12 * 1e9
print zin tau_in_ns
.endc
.end
