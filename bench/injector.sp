injector: test charge seen by the amplifier against the injector's own capacitance
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1u qhit=0 ileak=0 tp_step=0 tp_level=0 tpulse=1u

xafe in tp_test vtp_lo_test vtp_hi_test vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

* test pulse on the injector's own nets, beside the parked ones of common.spice
.param vtp_lo_v=0.3
vtptest tp_drive 0 pwl(0 0 {tpulse} 0 {tpulse+2n} {tp_level*vdd} {tpulse+1.5u} {tp_level*vdd} {tpulse+1.502u} 0)
rtptest tp_drive tp_test 2k
vtplotest vtp_lo_source 0 {vtp_lo_v}
rtplotest vtp_lo_source vtp_lo_test 100
ctplotest vtp_lo_test 0 1p
vtphitest vtp_hi_source 0 {vtp_lo_v + tp_step}
rtphitest vtp_hi_source vtp_hi_test 100
ctphitest vtp_hi_test 0 1p

* a second injector with in held, for its own capacitance at this corner
xcopy tp_on vtp_lo vtp_hi_copy in_held vdd 0 injector
vtpon tp_on 0 {vdd}
vcopy vtp_hi_copy 0 0.3 ac 1
vheld in_held 0 0.9

.control
set num_threads=1
let ctest = 0
let steps = vector(2)
let steps[0] = 87.5m
let steps[1] = 547m
let errors = vector(2)
let k = 0
let q = 0
let dv = 0
let sensor_peak = 0
let injected_peak = 0

* injector capacitance from the current into the held input at 1 MHz
ac lin 1 1meg 1meg
let ctest_ff = imag(i(vheld))/(2*pi*1e6)*1e15
print ctest_ff
let ctest = ctest_ff*1e-15

* steps of 4 and 25 ke- at 7.32 fF, each against a sensor hit of the charge that this corner's capacitance gives
while k lt 2
    let dv = steps[k]
    let q = dv*ctest/1.602177e-19

    alterparam qhit = $&q
    alterparam tp_step = 0
    alterparam tp_level = 0
    reset
    tran 1n 1.6u
    meas tran rest find v(xafe.out) at=0.99u
    meas tran lowest min v(xafe.out) from=1u to=1.6u
    let sensor_peak = rest - lowest

    alterparam qhit = 0
    alterparam tp_step = $&dv
    alterparam tp_level = 1
    reset
    tran 1n 1.6u
    meas tran rest find v(xafe.out) at=0.99u
    meas tran lowest min v(xafe.out) from=1u to=1.6u
    let injected_peak = rest - lowest

    let errors[k] = (injected_peak/sensor_peak - 1)*100
    let k = k + 1
end

let charge_error_4ke_pct = errors[0]
let charge_error_25ke_pct = errors[1]
let charge_error_pct = abs(errors[0])
if abs(errors[1]) gt charge_error_pct
    let charge_error_pct = abs(errors[1])
end
print charge_error_4ke_pct charge_error_25ke_pct charge_error_pct
.endc
.end
