* gasdpet model bench: the shaper output and the steered current against the restorer's hold voltage
.include corner.inc

xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector
.include loaded.inc

* A bench source on the flattened hold node sets it against vss.
vhold xchannel.xblr.vb 0 0.9

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vocm) v(xchannel.xblr.vb) vhold#branch
dc vhold 0 1.6 0.025
let sense = v(xchannel.outp) - v(xchannel.outn)
let hold = v(xchannel.xblr.vb) - v(xchannel.vocm)
let steered = vhold#branch
set wr_singlescale
set wr_vecnames
wrdata correction.txt hold sense steered
.endc
.end
