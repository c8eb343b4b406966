* gain measurement, shared by the channel and the core alone
.control
set num_threads=1
let charges = vector(4)
let peaks = vector(4)
let charges[0] = 4000
let charges[1] = 10000
let charges[2] = 16000
let charges[3] = 25000
let k = 0
while k lt 4
    let q = charges[k]
    alterparam qhit = $&q
    reset
    tran 1n 1.6u
    meas tran rest find v(xafe.out) at=0.99u
    meas tran lowest min v(xafe.out) from=1u to=1.6u
    let peaks[k] = rest - lowest
    let k = k + 1
end

* least-squares slope in mV per ke-
let x = charges/1000
let y = peaks*1000
let gain_mv_per_ke = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let peak_10ke_mv = peaks[1]*1000
print gain_mv_per_ke peak_10ke_mv
.endc
