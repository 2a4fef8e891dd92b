* function sequence: pulses, the loaded channel and the hit count from t = 0

* dark current from the detector, 2 uA once it is up
idark det 0 pwl(0 {2u*dark_start} 10u 2u)

* sequence after 20 us of settling: 5 fC, 0.1 pC, 2 pC, 0.5 pC, 5 fC
xq1 det stdpulse q=5f t0=30u
xq2 det stdpulse q=0.1p t0=30.5u
xq3 det stdpulse q=2p t0=31u
xq4 det stdpulse q=0.5p t0=31.5u
xq5 det stdpulse q=5f t0=32u

* channel and its loads
.include loaded_channel.inc

.control
save v(hitbuf) v(vdd) v(mon) v(xchannel.out) v(xchannel.xblr.vb) v(xchannel.vocm) v.xsupply.vregulator#branch v(ibias) v(xchannel.cmpp) v(xchannel.cmpn)
tran 1n 32.5u 0 2n

* hits: rising edges of the buffer output in each window
let high = v(hitbuf) gt 0.5*v(vdd)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let stamp = time[1,points-1]
let settle_hits = floor(mean(rises * (stamp lt 30u)) * length(rises) + 0.5)
let w1 = floor(mean(rises * (stamp ge 30u) * (stamp lt 30.5u)) * length(rises) + 0.5)
let w2 = floor(mean(rises * (stamp ge 30.5u) * (stamp lt 31u)) * length(rises) + 0.5)
let w3 = floor(mean(rises * (stamp ge 31u) * (stamp lt 31.5u)) * length(rises) + 0.5)
let w4 = floor(mean(rises * (stamp ge 31.5u) * (stamp lt 32u)) * length(rises) + 0.5)
let w5 = floor(mean(rises * (stamp ge 32u)) * length(rises) + 0.5)
let errors = settle_hits + w1 + abs(w2 - 1) + abs(w3 - 1) + abs(w4 - 1) + w5
print settle_hits w1 w2 w3 w4 w5 errors

* largest comparator input once the supply is within its range
* At a 1.62 V corner the supply settles 1 mV short of 1.62 V behind its source
* resistance, so the crossing is taken at 99.5 % of the settled level there.
meas tran supply_end find v(vdd) at=29u
let valid_level = 1.62
if supply_end*0.995 < valid_level
  let valid_level = supply_end*0.995
end
meas tran supply_valid when v(vdd)=$&valid_level rise=1
let comparator_input = v(xchannel.cmpp) - v(xchannel.cmpn)
meas tran excursion_max max comparator_input from=$&supply_valid to=29.9u
let excursion_mv = excursion_max * 1000
print excursion_mv

* idle power from the supply current before the sequence
meas tran supply_current avg i(v.xsupply.vregulator) from=29u to=29.9u
meas tran supply_level avg v(vdd) from=29u to=29.9u
meas tran bias_level avg v(ibias) from=29u to=29.9u
let power_mw = (-supply_current * supply_level + 20u * bias_level) * 1000
print power_mw

* restorer hold node and its settling
* A hold node that never reaches its final value leaves the sentinel in place.
meas tran vb_final avg v(xchannel.xblr.vb) from=29u to=29.9u
let vb_settle = -1
meas tran vb_settle when v(xchannel.xblr.vb)=vb_final-0.01 rise=1
let vb_settle_us = vb_settle * 1e6
meas tran vocm_final avg v(xchannel.vocm) from=29u to=29.9u
let vb_offset_mv = (vb_final - vocm_final) * 1000
print vb_settle_us vb_offset_mv

* monitor swing at 2 pC against the preamplifier's
meas tran mon_base avg v(mon) from=30.9u to=31u
meas tran mon_top max v(mon) from=31u to=31.2u
meas tran out_base avg v(xchannel.out) from=30.9u to=31u
meas tran out_top max v(xchannel.out) from=31u to=31.2u
let mon_swing_2pc_mv = (mon_top - mon_base) * 1000
let out_swing_2pc_mv = (out_top - out_base) * 1000
print mon_swing_2pc_mv out_swing_2pc_mv
.endc
