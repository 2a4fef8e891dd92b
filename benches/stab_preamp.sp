* gasdpet stab_preamp: preamplifier loop gain, Tian probe between out and fb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_bias.spice
.include ../cells/gasdpet_preamp.spice
.include ../cells/gasdpet_monitor.spice
.include ../cells/gasdpet_shaper.spice
.include ../cells/gasdpet_blr.spice
.include ../cells/gasdpet_thresh.spice
.include ../cells/gasdpet_comp.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector

* channel with the probe between out and fb
xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd 0 gasdpet_bias
xpa in out fb ref refout reffb ib_pa vdd 0 gasdpet_preamp
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0
vprobereplica reffb refout dc 0 ac 0
iprobereplica 0 reffb dc 0 ac 0
xmon out mon ib_mon vdd 0 gasdpet_monitor
xsh out ref sump sumn outp outn outp outn outp outn cmpp cmpn vocm ib_sh vdd 0 gasdpet_shaper
xblr outp outn sump sumn vocm ib_blr vdd 0 0 gasdpet_blr
xth vth vthref cmpp cmpn ib_th vdd 0 gasdpet_thresh
xcmp cmpp cmpn hit ib_cmp vdd 0 low gasdpet_comp
cmon mon 0 5p
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

* wire loads as in the channel
cw_in in 0 150f
cw_out out 0 40f
cw_ref ref 0 20f

.control
save out fb vprobe#branch refout reffb vprobereplica#branch

* with the detector: voltage injection, then current injection
op
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g

* input open: the detector capacitance taken away
alter @c.xdetector.cdet[capacitance]=1e-18
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g

* replica loop, probe between refout and reffb
alter vprobe acmag=0
alter iprobe acmag=0
alter vprobereplica acmag=1
ac dec 40 1k 10g
alter vprobereplica acmag=0
alter iprobereplica acmag=1
ac dec 40 1k 10g

* loop gain from both injections
let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.i(vprobe)/(1-ac2.i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let tvo = -ac3.v(out)/ac3.v(fb)
let tio = ac4.i(vprobe)/(1-ac4.i(vprobe))
let loopo = (tvo*tio-1)/(tvo+tio+2)
let loopo_db = db(loopo)
let loopo_deg = 180/pi*cph(loopo)
let tvr = -ac5.v(refout)/ac5.v(reffb)
let tir = ac6.i(vprobereplica)/(1-ac6.i(vprobereplica))
let loopr = (tvr*tir-1)/(tvr+tir+2)
let loopr_db = db(loopr)
let loopr_deg = 180/pi*cph(loopr)

* crossover and margin
* A failed meas leaves its sentinel in place, and the figure is then not printed.
let ugf = -1
meas ac ugf when loop_db=0 fall=1
let phase = 1e9
if ugf > 0
  meas ac phase find loop_deg at=$&ugf
end
if phase < 1e8
  let pm = 180+phase
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "error: loop with the detector has no unity-gain crossover"
end

let ugfo = -1
meas ac ugfo when loopo_db=0 fall=1
let phaseo = 1e9
if ugfo > 0
  meas ac phaseo find loopo_deg at=$&ugfo
end
if phaseo < 1e8
  let pmo = 180+phaseo
  echo "pm_open_deg = $&pmo"
else
  echo "error: loop with the input open has no unity-gain crossover"
end

let ugfr = -1
meas ac ugfr when loopr_db=0 fall=1
let phaser = 1e9
if ugfr > 0
  meas ac phaser find loopr_deg at=$&ugfr
end
if phaser < 1e8
  let pmr = 180+phaser
  let ugf_replica_mhz = ugfr/1e6
  echo "pm_replica_deg = $&pmr"
  echo "ugf_replica_mhz = $&ugf_replica_mhz"
else
  echo "error: replica loop has no unity-gain crossover"
end
.endc
.end
