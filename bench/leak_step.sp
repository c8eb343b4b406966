leak_step: disc pulses while the sensor leakage moves from 0 to 1 nA and back
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1 qhit=0 ileak=0

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

* leakage ramps of 1 nA in 10 us, after 5 us settled at 0 nA
ileak_step 0 in pwl(0 0 5u 0 15u 1n 45u 1n 55u 0 85u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 85u
let out = v(xafe.out)
let vth = v(vth)
wrdata leak_step.dat out disc vth
.endc
.end
