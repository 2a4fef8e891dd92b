* gasdpet enc_sweep: ENC, G and peaking time against the detector capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gasdpet_channel.spice
.include ../detector.inc
.include ../supply.inc
.param vdd=1.8

* bench as in the noise bench
xsupply vdd 0 supply level={vdd}
xbiassource ibias 0 bias_source
.param offset=0.1
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset={offset}
xdetector in det detector
iprobe det 0 dc 0 ac 1
xq det stdpulse q=50f t0=100n

* channel and its loads
.include ../loaded_channel.inc

* restorer loop held open
* 1 F on the hold node keeps the operating point balanced while the loop,
* far slower than the signal, cannot answer in the noise band
chold xchannel.xblr.vb 0 1

.control
save v(xchannel.cmpp) v(xchannel.cmpn)

* Every reset reloads the deck, so the capacitance is altered again after
* each. The names' suffixes are variables because ngspice would otherwise read
* them as part of the loop variable's name.
set pf_mv_fc = "pf_mv_fc"
set pf_ns = "pf_ns"
set pf_e = "pf_e"
foreach picofarads 20 50 100 150 220 330
  let farads = $picofarads * 1e-12

  * G and peaking time from a 50 fC pulse, threshold far above it
  alterparam offset=0.6
  reset
  alter @c.xdetector.cdet[capacitance]=$&farads
  tran 0.05n 400n 0 0.1n
  let shaped = v(xchannel.cmpp) - v(xchannel.cmpn)
  meas tran baseline avg shaped from=50n to=99n
  meas tran top max shaped from=100n to=400n
  meas tran top_time max_at shaped from=100n to=400n
  let g_mv_fc = (top - baseline) * 1000 / 50
  let peaking_ns = top_time * 1e9 - 100
  set g_mv_fc = "$&g_mv_fc"
  set peaking_ns = "$&peaking_ns"

  * output noise at the nominal threshold, referred to the input
  alterparam offset=0.1
  reset
  alter @c.xdetector.cdet[capacitance]=$&farads
  noise v(xchannel.cmpp, xchannel.cmpn) iprobe dec 20 1k 10g 1
  let enc = onoise_total / ($g_mv_fc * 1e-3 / 1e-15) / 1.602e-19
  echo "g_$picofarads$pf_mv_fc = $g_mv_fc"
  echo "peaking_$picofarads$pf_ns = $peaking_ns"
  echo "enc_$picofarads$pf_e = $&enc"
  destroy all
end
.endc
.end
