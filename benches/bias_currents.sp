* gasdpet bias_currents: the six 10 uA copies at their blocks' diode voltages, VDD at 1.62 and 1.98 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_bias.spice
.include supply.inc
.param vdd=1.8

* regulator, 0.2 ohm and 100 nF at the pin; 1.62 V from 1 us, 1.98 V from 4 us
vregulator source 0 pwl(0 {vdd} 1u 1.62 3u 1.62 4u 1.98 6u 1.98)
rsource source vdd 0.2
cdecouple vdd 0 100n

xbiassource ibias 0 bias_source

* each output held where its block's PMOS diode puts it at 10 uA (tt, 27 C)
vpa vdd ib_pa 1.293
vsh vdd ib_sh 0.546
vblr vdd ib_blr 0.572
vth vdd ib_th 1.368
vcmp vdd ib_cmp 1.140
vmon vdd ib_mon 0.519

xbias ibias ib_pa ib_sh ib_blr ib_th ib_cmp ib_mon vocm vdd 0 gasdpet_bias

.control
save v(vdd) i(vpa) i(vsh) i(vblr) i(vth) i(vcmp) i(vmon)
tran 10n 6u
let worst = 0
foreach copy vpa vsh vblr vth vcmp vmon
  meas tran low find i($copy) at=2.9u
  meas tran high find i($copy) at=5.9u
  let low_pct = abs(low / 10u - 1) * 100
  let high_pct = abs(high / 10u - 1) * 100
  if low_pct > worst
    let worst = low_pct
  end
  if high_pct > worst
    let worst = high_pct
  end
  echo $copy at 1.62 and 1.98 V: $&low $&high
end
meas tran vdd_low find v(vdd) at=2.9u
meas tran vdd_high find v(vdd) at=5.9u
let deviation_pct = worst
print deviation_pct
.endc
.end
