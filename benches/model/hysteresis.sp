* gasdpet model bench: the channel's static trip and release points
.include corner.inc
.include sweep.inc

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xdetector in det detector

* threshold DAC through 1 kohm, swept so that v(cmpp,cmpn) at rest runs from
* -9 to +6 mV and back at about 2 mV/us, with no pulses
* The settings come from channel.sp of the same corner. The sweep is slow
* because the comparator's delay near its trip point widens the loop: at tt,
* twice this rate read 0.18 mV more hysteresis, and half of it 0.03 mV less.
vreference refsource 0 {vdd/2}
voffset thsource refsource pwl(0 {setting_low} 1u {setting_low} 8u {setting_high} 8.2u {setting_high}
+ 15.2u {setting_low})
rreference refsource vthref 1k
rthreshold thsource vth 1k
cref vthref 0 1p
cth vth 0 1p
.include loaded.inc

.control
save v(vth) v(vthref) v(hitbuf) v(vdd)
tran 1n 15.3u 0 1n
let setting = v(vth) - v(vthref)
let output = v(hitbuf) / v(vdd)
linearize setting output
set wr_singlescale
set wr_vecnames
wrdata sweep.txt setting output
.endc
.end
