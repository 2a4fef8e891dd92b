* gasdpet oppoint: operating point of the loaded channel with 2 uA of dark current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector idark=2u

* channel and its loads
.include loaded_channel.inc

.control
* the post script reads every device's operating point and the supply
set width=1000
op
show m : vds vgs vdsat id > devices.txt
let supply = v(vdd)
echo "$&supply" > supply.txt

let out_v = v(xchannel.out)
let vb_v = v(xchannel.xblr.vb)
let fold_v = v(xchannel.xpa.fold)
print out_v vb_v fold_v
.endc
.end
