* gasdpet stab_shaper: main amplifier differential and common-mode loop gain, Tian probes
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

* channel with the shaper's loops opened at fbp/fbn and cmsp/cmsn
xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd 0 gasdpet_bias
xpa in out out ref refout refout ib_pa vdd 0 gasdpet_preamp
xmon out mon ib_mon vdd 0 gasdpet_monitor
xsh out ref sump sumn outp outn fbp fbn cmsp cmsn cmpp cmpn vocm ib_sh vdd 0 gasdpet_shaper
xblr outp outn sump sumn vocm ib_blr vdd 0 0 gasdpet_blr
xth vth vthref cmpp cmpn ib_th vdd 0 gasdpet_thresh
xcmp cmpp cmpn hit ib_cmp vdd 0 low gasdpet_comp
cmon mon 0 5p
xbuffer hit 0 0 vdd vdd hitbuf sky130_fd_sc_hd__buf_2
cbuffer hitbuf 0 20f

* wire loads as in the channel
cw_out out 0 40f
cw_ref ref 0 20f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_cmpp cmpp 0 20f
cw_cmpn cmpn 0 20f

* restorer loop held open
* 1 F on the hold node keeps the restorer as a load while its own loop, far
* slower than these, stays out of the measured loop gain
chold xblr.vb 0 1

* probes in the feedback and common-mode sense paths
vprobefp outp fbp dc 0 ac 0
vprobefn outn fbn dc 0 ac 0
iprobefp 0 outp dc 0 ac 0
iprobefn 0 outn dc 0 ac 0
vprobecp outp cmsp dc 0 ac 0
vprobecn outn cmsn dc 0 ac 0
iprobecp 0 outp dc 0 ac 0
iprobecn 0 outn dc 0 ac 0

.control
save v(outp) i(vprobefp) i(vprobecp)
op

* differential loop, antisymmetric injection
alter vprobefp acmag=1
alter vprobefn acmag=1
alter vprobefn acphase=180
ac dec 40 1e4 1e10
alter vprobefp acmag=0
alter vprobefn acmag=0
alter iprobefp acmag=1
alter iprobefn acmag=1
alter iprobefn acphase=180
ac dec 40 1e4 1e10
alter iprobefp acmag=0
alter iprobefn acmag=0

* common-mode loop, symmetric injection
alter vprobecp acmag=1
alter vprobecn acmag=1
ac dec 40 1e4 1e10
alter vprobecp acmag=0
alter vprobecn acmag=0
alter iprobecp acmag=1
alter iprobecn acmag=1
ac dec 40 1e4 1e10

let vdm1 = ac1.v(outp)
let idm1 = ac1.i(vprobefp)
let vdm2 = ac2.v(outp)
let idm2 = ac2.i(vprobefp)
let tdm = -1/(1-1/(2*(idm1*vdm2-vdm1*idm2)+vdm1+idm2))
let vcm1 = ac3.v(outp)
let icm1 = ac3.i(vprobecp)
let vcm2 = v(outp)
let icm2 = i(vprobecp)
let tcm = -1/(1-1/(2*(icm1*vcm2-vcm1*icm2)+vcm1+icm2))
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_deg = 180/pi*cph(tdm)
let tcm_deg = 180/pi*cph(tcm)

* A failed meas keeps the value set before it, so each result starts out impossible and a
* margin is printed only when both its crossing and its phase were found.
let ugf_dm = -1
let ugf_cm = -1
let phase_dm = 1e3
let phase_cm = 1e3
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ugf_cm when tcm_db=0 fall=1
if ugf_dm > 0
  meas ac phase_dm find tdm_deg at=ugf_dm
end
if phase_dm < 1e3
  let pm_dm = 180 + phase_dm
  let ugf_dm_mhz = ugf_dm/1e6
  echo "pm_dm_deg = $&pm_dm"
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
else
  echo "stab_shaper: no differential crossing or phase"
end
if ugf_cm > 0
  meas ac phase_cm find tcm_deg at=ugf_cm
end
if phase_cm < 1e3
  let pm_cm = 180 + phase_cm
  let ugf_cm_mhz = ugf_cm/1e6
  echo "pm_cm_deg = $&pm_cm"
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
else
  echo "stab_shaper: no common-mode crossing or phase"
end
.endc
.end
