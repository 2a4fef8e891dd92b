* gasdpet function: whole channel from power-up, hits counted from t = 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench, everything ramping up together
xsupply vdd 0 supply level={vdd} start=0
xbiassource ibias 0 bias_source start=0
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1 start=0
xdetector in det detector
.param dark_start=0

.include function_sequence.inc
.end
