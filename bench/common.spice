* supplies, references and the sensor model shared by the benches

.param vgnd_v=0.90 vfbk_v=1.10 vth_offset=16m iref_a=200n
.param electron=1.602177e-19 hit_ac=0
.param vth_start={vfbk_v - vth_offset} vth_stop={vfbk_v - vth_offset} ramp_start=1 ramp_stop=2

vdd vdd 0 {vdd}

* references through their source impedance
vvgnd vgnd_source 0 {vgnd_v}
rvgnd vgnd_source vgnd 10k
cvgnd vgnd 0 10p
vvfbk vfbk_source 0 {vfbk_v}
rvfbk vfbk_source vfbk 10k
cvfbk vfbk 0 10p
vvth vth_source 0 pwl(0 {vth_start} {ramp_start} {vth_start} {ramp_stop} {vth_stop})
rvth vth_source vth 10k
cvth vth 0 10p

* sensor: 145 fF pixel, leakage into in, hit of qhit electrons in 10 ns
csensor in 0 145f
ileak 0 in dc {ileak}
ihit 0 in dc 0 ac {hit_ac} pulse(0 {qhit*electron/10n} {thit} 0.1n 0.1n 9.9n 1)

* injector parked
vtp tp 0 0
vtplo vtp_lo 0 0.3
vtphi vtp_hi 0 0.3
