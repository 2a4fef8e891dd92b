* gasdpet supply_dip: a dip of VDD to 1.0 V and a slow fall to 0.6 V and back, with 1 pC every 1 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* regulator: 1 us edges to 1.0 V held 2 us, then 12 us down to 0.6 V and 12 us back
vregulator source 0 pwl(0 {vdd} 5u {vdd} 6u 1.0 8u 1.0 9u {vdd} 16u {vdd} 28u 0.6 40u {vdd})
rsource source vdd 0.2
cdecouple vdd 0 100n

* threshold at the 10 fC setting
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector idark=2u

* 1 pC on every whole microsecond
xq1 det stdpulse q=1p t0=1u
xq2 det stdpulse q=1p t0=2u
xq3 det stdpulse q=1p t0=3u
xq4 det stdpulse q=1p t0=4u
xq5 det stdpulse q=1p t0=5u
xq6 det stdpulse q=1p t0=6u
xq7 det stdpulse q=1p t0=7u
xq8 det stdpulse q=1p t0=8u
xq9 det stdpulse q=1p t0=9u
xq10 det stdpulse q=1p t0=10u
xq11 det stdpulse q=1p t0=11u
xq12 det stdpulse q=1p t0=12u
xq13 det stdpulse q=1p t0=13u
xq14 det stdpulse q=1p t0=14u
xq15 det stdpulse q=1p t0=15u
xq16 det stdpulse q=1p t0=16u
xq17 det stdpulse q=1p t0=17u
xq18 det stdpulse q=1p t0=18u
xq19 det stdpulse q=1p t0=19u
xq20 det stdpulse q=1p t0=20u
xq21 det stdpulse q=1p t0=21u
xq22 det stdpulse q=1p t0=22u
xq23 det stdpulse q=1p t0=23u
xq24 det stdpulse q=1p t0=24u
xq25 det stdpulse q=1p t0=25u
xq26 det stdpulse q=1p t0=26u
xq27 det stdpulse q=1p t0=27u
xq28 det stdpulse q=1p t0=28u
xq29 det stdpulse q=1p t0=29u
xq30 det stdpulse q=1p t0=30u
xq31 det stdpulse q=1p t0=31u
xq32 det stdpulse q=1p t0=32u
xq33 det stdpulse q=1p t0=33u
xq34 det stdpulse q=1p t0=34u
xq35 det stdpulse q=1p t0=35u
xq36 det stdpulse q=1p t0=36u
xq37 det stdpulse q=1p t0=37u
xq38 det stdpulse q=1p t0=38u
xq39 det stdpulse q=1p t0=39u
xq40 det stdpulse q=1p t0=40u
xq41 det stdpulse q=1p t0=41u
xq42 det stdpulse q=1p t0=42u
xq43 det stdpulse q=1p t0=43u
xq44 det stdpulse q=1p t0=44u
xq45 det stdpulse q=1p t0=45u
xq46 det stdpulse q=1p t0=46u
xq47 det stdpulse q=1p t0=47u

* channel and its loads
.include loaded_channel.inc

.control
save v(hitbuf) v(vdd) v(xchannel.supply_low)
tran 0.1n 48u 0 2n

let high = v(hitbuf) gt 0.5*v(vdd)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let stamp = time[1,points-1]

* HIT high while the supply is below 1.5 V, counted once for each time it goes high
let starved = high * (v(vdd) lt 1.5)
let starved_rises = (starved[1,points-1] - starved[0,points-2]) gt 0.5
let starved_hits = floor(mean(starved_rises) * length(starved_rises) + 0.5)

* hits that follow no pulse: more than 100 ns after a whole microsecond
let offset = stamp - floor(stamp/1u + 1e-6)*1u
let stray_hits = floor(mean(rises * (offset gt 0.1u)) * length(rises) + 0.5)

* every pulse before the dip and from 5 us after each return above 1.6 V must be hit
meas tran back_dip when v(vdd)=1.6 rise=1
meas tran back_slow when v(vdd)=1.6 rise=2
let missed = 0
let checked = 0
let k = 1
while k < 48
  let t0 = k*1u
  let t1 = t0 + 0.1u
  let due = (t0 lt 5u) + (t0 ge back_dip + 5u)*(t0 lt 16u) + (t0 ge back_slow + 5u)
  if due gt 0.5
    let count = floor(mean(rises * (stamp ge t0) * (stamp lt t1)) * length(rises) + 0.5)
    let missed = missed + (count lt 0.5)
    let checked = checked + 1
  end
  let k = k + 1
end

* the detector's trip in the channel, from the slow fall and rise: the
* supply where low crosses half of it, the rise taken above 1.0 V because
* below about 0.8 V the pull-up is off and low is low
let low_half = v(xchannel.supply_low) - 0.5*v(vdd)
meas tran trip_time when low_half=0 rise=1 from=16u to=28u
meas tran release_time when low_half=0 fall=1 from=32u to=40u
meas tran trip_fall_v find v(vdd) at=trip_time
meas tran trip_rise_v find v(vdd) at=release_time

let errors = starved_hits + stray_hits + missed
let back_dip_us = back_dip*1e6
let back_slow_us = back_slow*1e6
print errors starved_hits stray_hits missed checked back_dip_us back_slow_us trip_fall_v trip_rise_v
.endc
.end
