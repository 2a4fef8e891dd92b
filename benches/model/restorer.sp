* gasdpet model bench: the restorer's hold-node slew either way
.include corner.inc

* restorer alone: outn at vocm, outp 20 mV below or above it through 1 kohm,
* summing nodes held as the shaper's virtual grounds
vdd vdd 0 {vdd}
iib ib 0 dc 10u
rib ib 0 10meg
vcm vocm 0 {vdd/2}
vdiff diffsource vocm pwl(0 -20m 2u -20m 2.001u 20m)
routp diffsource outp 1k
routn vocm outn 1k
vsump sump 0 1.0
vsumn sumn 0 1.0
xblr outp outn sump sumn vocm ib vdd 0 0 gasdpet_blr

* The hold node starts at vocm and slews up for 2 us, then down.
.ic v(xblr.vb)=0.9

.control
save v(xblr.vb) v(vocm)
tran 1n 4u
let hold = v(xblr.vb) - v(vocm)
meas tran up_start find hold at=0.5u
meas tran up_end find hold at=1.5u
meas tran down_start find hold at=2.5u
meas tran down_end find hold at=3.5u
let up_v_us = up_end - up_start
let down_v_us = down_start - down_end
print up_v_us down_v_us
.endc
.end
