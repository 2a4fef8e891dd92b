* gasdpet powerup: the supply ramps alone, with the bias, threshold and dark current already there
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench, only the supply ramping
xsupply vdd 0 supply level={vdd} start=0
xbiassource ibias 0 bias_source start=1
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1 start=1
xdetector in det detector
.param dark_start=1

.include function_sequence.inc
.end
