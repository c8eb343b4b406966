* tot bench, shared by the tail-code variants
.include common.spice
.include awake.spice
.include ../spice/cestot_afe.spice
.option num_threads=1 sparse
.param thit=0.5u qhit=0 ileak=0 hit_ac=1

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
let q = 0

* output noise for the jitter estimate
noise v(xafe.out) ihit dec 20 10 1G
setplot noise1
let density = onoise_spectrum
wrdata spectrum.dat density

foreach leak 0 1e-9
    alterparam ileak = $leak
    let q = 4000
    while q le 25000
        alterparam qhit = $&q
        reset
        tran 1n 2.5u
        let out = v(xafe.out)
        let vth = v(vth)
        wrdata tot_{$leak}_{$&q}.dat out disc vth
        echo $&q $leak 0.5e-6 tot_{$leak}_{$&q}.dat >> manifest.txt
        let q = q + 750
    end
end
.endc
