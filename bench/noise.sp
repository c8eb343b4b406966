noise: output noise at the discriminator input against a 1 ke- hit
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1 sparse
.param thit=1u qhit=1000 ileak=0 hit_ac=1

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU gives wrong .noise results, so this deck keeps the sparse solver
noise v(xafe.out) ihit dec 20 10 1G
setplot noise1
let density = onoise_spectrum
wrdata spectrum.dat density

tran 0.5n 2u
let out = v(xafe.out)
wrdata hit.dat out
.endc
.end
