noise: output noise at the discriminator input against a 1 ke- hit, at 0 and 1 nA of diode leakage
.include $ROOT/bench/common.spice
.include $ROOT/bench/awake.spice
.include $ROOT/spice/cestot_afe.spice
.option num_threads=1 sparse
.param thit=1u qhit=1000 ileak=0 hit_ac=1

xafe in tp vtp_lo vtp_hi vgnd vfbk vth iref pd boost park
+ trim3 trim2 trim1 trim0 krum1 krum0 disc vdd 0 cestot_afe

* The ideal leakage source is silent in .noise, so the leakage comes from a forward-biased kit
* diode, whose current carries its shot noise. Its bias is searched at each corner for 1 nA.
vleak leak_anode 0 dc 0.9
xleak leak_anode in sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let bias = 0
let bias_last = 0
let current = 0
let current_last = 0
let step = 0
let next = 0
let leak_0na = 0
let leak_1na = 0
let margin_1na = 0

* no leakage: the diode 0.2 V in reverse
op
let bias = v(in) - 0.2
alter vleak dc = $&bias
op
let leak_0na = @d.xleak.dsky130_fd_pr__diode_pw2nd_05v5[id]
noise v(xafe.out) ihit dec 20 10 1G
setplot previous
let density = onoise_spectrum
wrdata spectrum_0na.dat density
tran 0.5n 2u
let out = v(xafe.out)
wrdata hit_0na.dat out

* 1 nA: secant steps on the log of the diode current, then each device's share of the noise
let bias_last = bias + 0.5
alter vleak dc = $&bias_last
op
let current_last = @d.xleak.dsky130_fd_pr__diode_pw2nd_05v5[id]
let bias = bias_last + 0.05
while step lt 5
    alter vleak dc = $&bias
    op
    let current = @d.xleak.dsky130_fd_pr__diode_pw2nd_05v5[id]
    if abs(current - current_last) gt 1e-15
        let next = bias + (bias - bias_last)*ln(1e-9/current)/ln(current/current_last)
        let bias_last = bias
        let current_last = current
        let bias = next
    end
    let step = step + 1
end
let leak_1na = current
let margin_1na = v(xafe.out) - v(vth)
noise v(xafe.out) ihit dec 20 10 1G 1
print all > devices_1na.txt
setplot previous
let density = onoise_spectrum
wrdata spectrum_1na.dat density
tran 0.5n 2u
let out = v(xafe.out)
wrdata hit_1na.dat out

echo leak_0na $&leak_0na > leakage.txt
echo leak_1na $&leak_1na >> leakage.txt
echo margin_1na $&margin_1na >> leakage.txt
.endc
.end
