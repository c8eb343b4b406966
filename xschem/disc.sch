v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vth}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=trim_p}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=trim_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vbn_disc}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=disc}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {tail and bias} -60 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail[21:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn_disc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {22 bias units, 2.2 uA, gm near 26 uS per side for a 1.9 mV trim step} 110 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mhysteresis_top W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=hysteresis}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=vbn_disc}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=hysteresis_mid}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {two bias units in series sink about 50 nA, 4 mV of hysteresis} 110 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mhysteresis_bottom W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l9 lab=hysteresis_mid}
C {devices/lab_pin.sym} -20 440 0 0 {name=l10 lab=vbn_disc}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=vss}
T {lower unit of the series pair} 110 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mbias_clamp W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=vbn_disc}
C {devices/lab_pin.sym} -20 660 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=vss}
T {holds vbn_disc at vss in power-down} 110 648 0 0 0.2 0.2 {}
T {stage 1} 840 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=Minput W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=trim_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
T {lvt keeps the tail saturated at 0.7 V, W/L 12 for weak inversion, 12 um2 for offset, two fingers halve the drain on trim_n} 1010 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 220 0 0 {name=Mreference W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l21 lab=trim_p}
C {devices/lab_pin.sym} 880 220 0 0 {name=l22 lab=vth}
C {devices/lab_pin.sym} 920 250 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 920 220 0 1 {name=l24 lab=vss}
T {matched to Minput} 1010 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 440 0 0 {name=Mdiode W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l25 lab=trim_p}
C {devices/lab_pin.sym} 880 440 0 0 {name=l26 lab=trim_p}
C {devices/lab_pin.sym} 920 410 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 440 0 1 {name=l28 lab=vdd}
T {lvt for headroom at 1.2 V common mode, 8 um2 and a third of the pair gm for offset} 1010 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 660 0 0 {name=Mmirror W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l29 lab=trim_n}
C {devices/lab_pin.sym} 880 660 0 0 {name=l30 lab=trim_p}
C {devices/lab_pin.sym} 920 630 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 660 0 1 {name=l32 lab=vdd}
T {matched to Mdiode} 1010 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=Mclamp_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 1 {name=l33 lab=trim_n}
C {devices/lab_pin.sym} 880 880 0 0 {name=l34 lab=trim_n}
C {devices/lab_pin.sym} 920 850 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 880 0 1 {name=l36 lab=vdd}
T {regular vt diode, about 20 nA at balance, holds trim_n at rest some 0.2 V below balance so Minput stays saturated} 1010 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=Mclamp_p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l37 lab=trim_p}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l38 lab=trim_p}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l40 lab=vdd}
T {twin of Mclamp_n to keep the balance symmetric} 1010 1088 0 0 0.2 0.2 {}
T {hysteresis steering} 1740 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mhysteresis_low W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l41 lab=trim_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 lab=disc_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l43 lab=hysteresis}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l44 lab=vss}
T {switch, sinks from trim_n while disc is low} 1910 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=Mhysteresis_high W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l45 lab=trim_p}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l46 lab=disc}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l47 lab=hysteresis}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l48 lab=vss}
T {switch, sinks from trim_p while disc is high} 1910 208 0 0 0.2 0.2 {}
T {stage 2} 1740 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 440 0 0 {name=Mgain W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l49 lab=stage2}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l50 lab=trim_n}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l52 lab=vdd}
T {L=3 sets its switching point near the stage 1 balance, small gate keeps trim_n light} 1910 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=Msink[2:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l53 lab=stage2}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l54 lab=vbn_disc}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l56 lab=vss}
T {three bias units, 300 nA} 1910 648 0 0 0.2 0.2 {}
T {output nor and feedback inverter} 2640 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=Moutput_pd W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l57 lab=output_mid}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l60 lab=vdd}
T {minimum, the output load is about 10 fF} 2810 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=Moutput_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l61 lab=disc}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l62 lab=stage2}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l63 lab=output_mid}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l64 lab=vdd}
T {minimum, keeps stage2 light} 2810 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=Moutput_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 410 0 1 {name=l65 lab=disc}
C {devices/lab_pin.sym} 2680 440 0 0 {name=l66 lab=stage2}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l68 lab=vss}
T {minimum, logic load only} 2810 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=Moutput_off W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l69 lab=disc}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l70 lab=pd}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2720 660 0 1 {name=l72 lab=vss}
T {holds disc low in power-down} 2810 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=Mfeedback_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 910 0 1 {name=l73 lab=disc_b}
C {devices/lab_pin.sym} 2680 880 0 0 {name=l74 lab=disc}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l76 lab=vdd}
T {minimum, drives one switch gate} 2810 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=Mfeedback_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l77 lab=disc_b}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l78 lab=disc}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l80 lab=vss}
T {minimum, drives one switch gate} 2810 1088 0 0 0.2 0.2 {}
T {power-down} 3540 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=Mpd_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l81 lab=pd_b}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l84 lab=vdd}
T {minimum, static logic} 3710 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=Mpd_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l85 lab=pd_b}
C {devices/lab_pin.sym} 3580 220 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l88 lab=vss}
T {minimum, static logic} 3710 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 440 0 0 {name=Mpark_stage2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l89 lab=stage2}
C {devices/lab_pin.sym} 3580 440 0 0 {name=l90 lab=pd_b}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3620 440 0 1 {name=l92 lab=vdd}
T {holds stage2 at vdd in power-down so disc wakes low} 3710 428 0 0 0.2 0.2 {}
T {wiring} 4440 -70 0 0 0.3 0.3 {}
C {devices/capa.sym} 4500 0 0 0 {name=Cw_inp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=l93 lab=inp}
C {devices/lab_pin.sym} 4500 30 0 1 {name=l94 lab=vss}
T {wire load estimate} 4610 -12 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 220 0 0 {name=Cw_trim_n m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 190 0 1 {name=l95 lab=trim_n}
C {devices/lab_pin.sym} 4500 250 0 1 {name=l96 lab=vss}
T {wire load estimate} 4610 208 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 440 0 0 {name=Cw_trim_p m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 410 0 1 {name=l97 lab=trim_p}
C {devices/lab_pin.sym} 4500 470 0 1 {name=l98 lab=vss}
T {wire load estimate} 4610 428 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 660 0 0 {name=Cw_stage2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 630 0 1 {name=l99 lab=stage2}
C {devices/lab_pin.sym} 4500 690 0 1 {name=l100 lab=vss}
T {wire load estimate} 4610 648 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 880 0 0 {name=Cw_disc m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 850 0 1 {name=l101 lab=disc}
C {devices/lab_pin.sym} 4500 910 0 1 {name=l102 lab=vss}
T {wire load estimate} 4610 868 0 0 0.2 0.2 {}
