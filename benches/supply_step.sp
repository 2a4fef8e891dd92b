* gasdpet supply_step: pulses while VDD falls to 1.62 V and rises to 1.98 V, each in 1 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gasdpet_channel.spice
.include detector.inc
.include supply.inc
.param vdd=1.8

* regulator stepping, behind the bench's 0.2 ohm and 100 nF
vregulator source 0 pwl(0 {vdd} 5u {vdd} 6u 1.62 12u 1.62 13u 1.98)
rsource source vdd 0.2
cdecouple vdd 0 100n

* threshold at the 10 fC setting, held at the corner's levels while VDD moves
xbiassource ibias 0 bias_source
xthreshold vth vthref 0 threshold_source reference={vdd/2} offset=0.1
xdetector in det detector idark=2u

* 0.1 pC on the whole microseconds and 1 pC on the halves, 2 to 15.5 us
xs1 det stdpulse q=0.1p t0=2u
xl1 det stdpulse q=1p t0=2.5u
xs2 det stdpulse q=0.1p t0=3u
xl2 det stdpulse q=1p t0=3.5u
xs3 det stdpulse q=0.1p t0=4u
xl3 det stdpulse q=1p t0=4.5u
xs4 det stdpulse q=0.1p t0=5u
xl4 det stdpulse q=1p t0=5.5u
xs5 det stdpulse q=0.1p t0=6u
xl5 det stdpulse q=1p t0=6.5u
xs6 det stdpulse q=0.1p t0=7u
xl6 det stdpulse q=1p t0=7.5u
xs7 det stdpulse q=0.1p t0=8u
xl7 det stdpulse q=1p t0=8.5u
xs8 det stdpulse q=0.1p t0=9u
xl8 det stdpulse q=1p t0=9.5u
xs9 det stdpulse q=0.1p t0=10u
xl9 det stdpulse q=1p t0=10.5u
xs10 det stdpulse q=0.1p t0=11u
xl10 det stdpulse q=1p t0=11.5u
xs11 det stdpulse q=0.1p t0=12u
xl11 det stdpulse q=1p t0=12.5u
xs12 det stdpulse q=0.1p t0=13u
xl12 det stdpulse q=1p t0=13.5u
xs13 det stdpulse q=0.1p t0=14u
xl13 det stdpulse q=1p t0=14.5u
xs14 det stdpulse q=0.1p t0=15u
xl14 det stdpulse q=1p t0=15.5u

* channel and its loads
.include loaded_channel.inc

.control
save v(hitbuf) v(vdd)
tran 0.1n 16u 0 1n

let high = v(hitbuf) gt 0.5*v(vdd)
let crossing = v(hitbuf) - 0.5*v(vdd)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let stamp = time[1,points-1]

* hits before the first pulse are false
let early_hits = floor(mean(rises * (stamp lt 2u)) * length(rises) + 0.5)

* steady delay and widths from the three pairs before the supply moves
let steady_delay = 0
let steady_small = 0
let steady_large = 0
let k = 0
while k < 3
  let t0 = 2u + k*1u
  let t1 = t0 + 0.3u
  let hit = -1
  meas tran hit when crossing=0 rise=1 from=$&t0 to=$&t1
  let steady_delay = steady_delay + (hit - t0)/3
  let t1 = t0 + 0.5u
  meas tran width integ high from=$&t0 to=$&t1
  let steady_small = steady_small + width/3
  let t0 = t0 + 0.5u
  let t1 = t0 + 0.5u
  meas tran width integ high from=$&t0 to=$&t1
  let steady_large = steady_large + width/3
  let k = k + 1
end

* every pulse: one hit, not held high, and the small ones on time
let missed = 0
let extra = early_hits
let long_hits = 0
let delay_shift_ns = 0
let k = 0
while k < 28
  let t0 = 2u + k*0.5u
  let t1 = t0 + 0.5u
  let small = (k - 2*floor(k/2)) lt 0.5
  let count = floor(mean(rises * (stamp ge t0) * (stamp lt t1)) * length(rises) + 0.5)
  let missed = missed + (count lt 0.5)
  let extra = extra + (count gt 1.5)*(count - 1)
  meas tran width integ high from=$&t0 to=$&t1
  let steady = small*steady_small + (1 - small)*steady_large
  let long_hits = long_hits + (width gt 2*steady)
  if small and count gt 0.5
    let t1 = t0 + 0.3u
    let hit = -1
    meas tran hit when crossing=0 rise=1 from=$&t0 to=$&t1
    let shift = abs(hit - t0 - steady_delay)*1e9
    if shift gt delay_shift_ns
      let delay_shift_ns = shift
    end
  end
  let k = k + 1
end

let errors = missed + extra + long_hits
let steady_delay_ns = steady_delay*1e9
let steady_small_ns = steady_small*1e9
let steady_large_ns = steady_large*1e9
print errors missed extra long_hits delay_shift_ns steady_delay_ns steady_small_ns steady_large_ns
.endc
.end
