* startup bench, shared by the tail-code variants
.include common.spice
.include wake.spice
.include ../spice/cestot_afe.spice
.option num_threads=1
.param thit=50u qhit=15000 ileak=1n

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
let run = 0
let delay = 0
let hit = 0
let stop = 0

* settled hit at 50 us
tran 2n 52u
let out = v(xafe.out)
let vth = v(vth)
wrdata settled.dat out disc vth
meas tran lk_settled find v(xafe.lk) at=49u
echo lk_settled $&lk_settled > settled.txt

* one hit a run, 2.5 to 12 us after enable
while run lt 20
    let delay = 2.5u + 0.5u*run
    let hit = 0.1u + delay
    let stop = hit + 2.2u
    alterparam thit = $&hit
    reset
    tran 2n $&stop
    let out = v(xafe.out)
    let vth = v(vth)
    wrdata hit_{$&run}.dat out disc vth
    meas tran lk_release find v(xafe.lk) at=2.1u
    echo $&delay $&hit $&lk_release hit_{$&run}.dat >> manifest.txt
    let run = run + 1
end
.endc
