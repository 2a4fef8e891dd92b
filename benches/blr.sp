* gasdpet blr: restorer decision width, steered current and G_mb

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_blr.spice

vdd vdd 0 {vdd}
iib ib 0 dc 10u
rib ib 0 10meg
vcm vocm 0 {vdd/2}

* drive: outn at vocm, outp swept above and below it, both through 1 kohm
vdiff diffsource vocm 0
routp diffsource outp 1k
routn vocm outn 1k

* summing nodes held as the shaper's virtual grounds
vsump sump 0 1.0
vsumn sumn 0 1.0

* The hold node has no port. A bench source on the flattened node name holds
* it at vocm plus the source value, and its current is the steered current
* into C_b.
vhold xblr.vb vocm 0

xblr outp outn sump sumn vocm ib vdd 0 0 gasdpet_blr

.control
save i(vhold) i(vsump) i(vsumn)

* steered current against v(outp,outn)
dc vdiff -20m 20m 0.01m
let icb = i(vhold)
let iup = 99
let idown = 99
let v10 = 99
let v90 = 99
meas dc iup find icb at=-19.5m
meas dc idown find icb at=19.5m
let swing = iup - idown
let i10 = iup - 0.1*swing
let i90 = iup - 0.9*swing
meas dc v10 when icb=i10 cross=1
meas dc v90 when icb=i90 cross=1
if iup > 1 | idown > 1 | v10 > 1 | v90 > 1
  echo "decision_mv = failed"
else
  let decision_mv = (v90 - v10)*1e3
  let ib_up_na = iup*1e9
  let ib_down_na = -idown*1e9
  print decision_mv ib_up_na ib_down_na
end

* transconductor, hold node swept about vocm
dc vhold -0.5 0.5 0.01
let idiff = i(vsump) - i(vsumn)
let ilo = 99
let ihi = 99
meas dc ilo find idiff at=-0.1
meas dc ihi find idiff at=0.1
if ilo > 1 | ihi > 1
  echo "gmb_us = failed"
else
  let gmb_us = (ilo - ihi)/0.2*1e6
  print gmb_us
end
.endc

.end
