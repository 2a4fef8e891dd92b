* standard pulse: charge, peak and edges of the PWL against the formula
.include ../../benches/detector.inc
rload det 0 1
xpulse det stdpulse q=1p t0=100n
.control
tran 0.02n 300n
let current = -v(det)
meas tran charge integ current from=0 to=300n
meas tran peak max current
meas tran half_rise when current=129u rise=1
meas tran half_fall when current=129u fall=1
let charge_pc = charge * 1e12
let peak_ua = peak * 1e6
let rise_ns = half_rise * 1e9 - 100
let fall_ns = half_fall * 1e9 - 100
print charge_pc peak_ua rise_ns fall_ns
.endc
.end
