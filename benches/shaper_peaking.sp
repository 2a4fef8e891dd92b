* gasdpet shaper_peaking: main amplifier peaking time on the preamplifier's output shape
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_shaper.spice
.include supply.inc
.param vdd=1.8

* supply and bias
xsupply vdd 0 supply level={vdd}
iib ib 0 dc 10u
rib ib 0 10meg
cib ib 0 1p

* vocm from 100 kohm a side with 10 pF, as the bias block makes it
rvocmtop vdd vocm 100k
rvocmbottom vocm 0 100k
cvocm vocm 0 10p

* preamplifier output for 0.1 pC on its 3 pF Cf, rising with 1 ns and
* decaying with Rf Cf = 36 ns from its 0.57 V rest level. The charge is kept
* small so that the followers, which slew at about 75 mV/ns, never limit the
* rise. The preamplifier's closed-loop output resistance is about 1 kohm over
* the pulse's band.
.param rest=0.57 step=33.3m t0=20n
vrest restlevel 0 {rest}
vpreamp source restlevel exp(0 {step} {t0} 1n {t0} 36n)
rpreamp source in 1k

* replica reference at the rest level behind the preamplifier's 43 kohm filter
rreplica restlevel ref 43k

* loops closed as in the channel
* About 0.1 pF each stands in for the comparator's input pair and the
* threshold stage's drains on cmpp and cmpn.
xsh in ref sump sumn outp outn outp outn outp outn cmpp cmpn vocm ib vdd 0 gasdpet_shaper
cloadp cmpp 0 0.1p
cloadn cmpn 0 0.1p

.control
save v(source) v(restlevel) v(cmpp) v(cmpn) v(vdd)
tran 0.01n 80n 0 0.01n
let drive = v(source) - v(restlevel)
let pulse = v(cmpp) - v(cmpn)
meas tran t_half when drive=16.65m rise=1
meas tran baseline find pulse at=19n
meas tran peak max pulse from=20n to=80n
meas tran t_peak max_at pulse from=20n to=80n
let peaking_ns = (t_peak - t_half) * 1e9
let amplitude_mv = (peak - baseline) * 1000
print peaking_ns amplitude_mv
.endc
.end
