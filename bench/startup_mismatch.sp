startup_mismatch: 15 ke- hit 9 us after enable against the settled hit of the same mismatch sample
.include $ROOT/bench/common.spice
.include $ROOT/bench/wake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1
.param thit=1u qhit=15000 ileak=0 awake=1

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xafe.out) v(disc) v(vth) v(xafe.lk)

* vth 16 mV below this sample's resting output without leakage, where trim puts it
op
let threshold = v(xafe.out) - 16m
echo vth $&threshold > levels.txt
alterparam vth_start = $&threshold
alterparam vth_stop = $&threshold

* settled hit at 1 us, 1 nA, awake from the operating point
alterparam ileak = 1n
reset
tran 2n 3.5u
let out = v(xafe.out)
let vth = v(vth)
wrdata settled.dat out disc vth
meas tran lk_settled find v(xafe.lk) at=0.9u
echo lk_settled $&lk_settled >> levels.txt

* enable at 0.1 us, hit 9 us later
alterparam awake = 0
alterparam thit = 9.1u
reset
tran 2n 11.3u
let out = v(xafe.out)
let vth = v(vth)
wrdata wake.dat out disc vth
meas tran lk_release find v(xafe.lk) at=2.1u
echo lk_release $&lk_release >> levels.txt
.endc
.end
