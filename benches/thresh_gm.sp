* gasdpet thresh_gm: threshold stage transconductance into the shaper's output resistors

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_thresh.spice

vdd vdd 0 {vdd}

* bias unit: 10 uA sink with the copy's output resistance and pin capacitance
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* threshold DAC through 1 kohm, VTH above VTHREF by voffset
vreference refsource 0 {vdd/2}
voffset thsource refsource 0.1
rreference refsource vthref 1k
rthreshold thsource vth 1k
cref vthref 0 1p
cth vth 0 1p

* shaper outputs at rest: VDD/2 behind the 8.8 kohm output resistors
vshaper shaperout 0 {vdd/2}
xrop shaperout cmpp 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
xron shaperout cmpn 0 sky130_fd_pr__res_high_po w=0.35 l=8.0
cwp cmpp 0 20f
cwn cmpn 0 20f

xth vth vthref cmpp cmpn ib vdd 0 gasdpet_thresh

.control
save v(cmpp) v(cmpn)

* central difference about the 0.1 V rest offset
dc voffset 0.09 0.11 0.02
let out = v(cmpp) - v(cmpn)
let gm_mv_v = (out[0] - out[1]) / 0.02 * 1000
print gm_mv_v
.endc
.end
