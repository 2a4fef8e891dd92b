* bench supplies: VDD, IBIAS and the threshold pair through source impedances
* Each source ramps from start times its level to its level over ramp; start=1
* gives a steady source for benches that begin at the operating point.

* VDD from a regulator through 0.2 ohm, 100 nF of decoupling at the pin
.subckt supply vdd vss level=1.8 start=1 ramp=10u
vregulator source vss pwl(0 {start*level} {ramp} {level})
rsource source vdd 0.2
cdecouple vdd vss 100n
.ends supply

* IBIAS: 20 uA from a current DAC with 10 Mohm and 2 pF at the pin
.subckt bias_source ibias vss current=20u start=1 ramp=10u
idac vss ibias pwl(0 {start*current} {ramp} {current})
rdac ibias vss 10meg
cpin ibias vss 2p
.ends bias_source

* VTHREF and VTH from a DAC through 1 kohm, VTH above VTHREF by offset
.subckt threshold_source vth vthref vss reference=0.9 offset=0.1 start=1 ramp=10u
vreference refsource vss pwl(0 {start*reference} {ramp} {reference})
voffset thsource refsource pwl(0 {start*offset} {ramp} {offset})
rreference refsource vthref 1k
rthreshold thsource vth 1k
cref vthref vss 1p
cth vth vss 1p
.ends threshold_source
