* gasdpet pulse_threshold: the standard pulse's 50 % point against the setting, 5 to 50 fC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gasdpet_channel.spice
.include ../detector.inc
.include ../supply.inc
.param vdd=1.8
.param offset=0.1
.param charge=10f

* bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset={offset}
xdetector in det detector idark=2u
xq det stdpulse q={charge} t0=2u

* channel and its loads
.include ../loaded_channel.inc

.control
save v(hitbuf) v(vdd)

* Without noise the channel answers a pulse the same way every time, so the
* 50 % point is the charge where hits start. Each setting is bisected between
* half and twice its nominal charge, to 0.2 % of the setting. The state lives
* in variables, because every tran makes a new plot.
foreach setting 5 10 20 50
  let offset_v = $setting * 0.01
  alterparam offset = $&offset_v
  let bound = $setting * 0.5
  set low = "$&bound"
  let bound = $setting * 2
  set high = "$&bound"
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let charge_c = $middle * 1e-15
    alterparam charge = $&charge_c
    reset
    tran 0.1n 2.3u 0 1n
    let answered = vecmax((v(hitbuf) gt 0.5*v(vdd)) * (time ge 2u))
    if answered gt 0.5
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let point = ($low + $high) / 2
  echo thr50_fc_at_$setting = $&point
end
.endc
.end
