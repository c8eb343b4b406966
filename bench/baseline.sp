baseline: settled output over sensor leakage
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1 qhit=0 ileak=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
let rest = vector(2)
let margin = vector(2)

op
let rest[0] = v(xafe.out)
let margin[0] = v(xafe.out) - v(vth)

alterparam ileak = 1n
reset
op
let rest[1] = v(xafe.out)
let margin[1] = v(xafe.out) - v(vth)

let shift_mv = abs(rest[1] - rest[0])*1000
let rest_margin_mv = vecmin(margin)*1000
print shift_mv
print rest_margin_mv
.endc
.end
