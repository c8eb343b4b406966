v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=trim3}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=trim2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=trim1}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=trim0}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vbn_dac}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=trim_p}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=trim_n}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {unit sinks} -60 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Munit0_0 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=sink0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn_dac}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {copy of the W=1 L=4 bias diode, 25 nA} 110 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Munit1_0 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=sink1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=vbn_dac}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Munit1_1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l9 lab=sink1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l10 lab=vbn_dac}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Munit2_0 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=sink2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l14 lab=vbn_dac}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Munit2_1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l17 lab=sink2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l18 lab=vbn_dac}
C {devices/lab_pin.sym} 20 910 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Munit2_2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l21 lab=sink2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l22 lab=vbn_dac}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l24 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Munit2_3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l25 lab=sink2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l26 lab=vbn_dac}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l28 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Munit3_0 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l29 lab=sink3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l30 lab=vbn_dac}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l32 lab=vss}
T {same unit, own instance for its own mismatch draw} 110 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Munit3_1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=sink3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=vbn_dac}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Munit3_2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l37 lab=sink3}
C {devices/lab_pin.sym} 880 220 0 0 {name=l38 lab=vbn_dac}
C {devices/lab_pin.sym} 920 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l40 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=Munit3_3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 1 {name=l41 lab=sink3}
C {devices/lab_pin.sym} 880 440 0 0 {name=l42 lab=vbn_dac}
C {devices/lab_pin.sym} 920 470 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 440 0 1 {name=l44 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=Munit3_4 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l45 lab=sink3}
C {devices/lab_pin.sym} 880 660 0 0 {name=l46 lab=vbn_dac}
C {devices/lab_pin.sym} 920 690 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 660 0 1 {name=l48 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=Munit3_5 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 850 0 1 {name=l49 lab=sink3}
C {devices/lab_pin.sym} 880 880 0 0 {name=l50 lab=vbn_dac}
C {devices/lab_pin.sym} 920 910 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 880 0 1 {name=l52 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Munit3_6 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l53 lab=sink3}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l54 lab=vbn_dac}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l56 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=Munit3_7 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l57 lab=sink3}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l58 lab=vbn_dac}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l60 lab=vss}
T {same unit, own instance for its own mismatch draw} 1010 1308 0 0 0.2 0.2 {}
T {steering switches} 2640 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mswitch0_p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l61 lab=trim_p}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l62 lab=trim0}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l63 lab=sink0}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l64 lab=vss}
T {L=0.5 to keep off leakage far below the unit current} 2810 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=Mswitch0_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l65 lab=trim_n}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l66 lab=trim0_b}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l67 lab=sink0}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l68 lab=vss}
T {twin of the trim_p switch} 2810 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=Mswitch1_p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 410 0 1 {name=l69 lab=trim_p}
C {devices/lab_pin.sym} 2680 440 0 0 {name=l70 lab=trim1}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l71 lab=sink1}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l72 lab=vss}
T {L=0.5 to keep off leakage far below the unit current} 2810 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=Mswitch1_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l73 lab=trim_n}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l74 lab=trim1_b}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l75 lab=sink1}
C {devices/lab_pin.sym} 2720 660 0 1 {name=l76 lab=vss}
T {twin of the trim_p switch} 2810 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 880 0 0 {name=Mswitch2_p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l77 lab=trim_p}
C {devices/lab_pin.sym} 2680 880 0 0 {name=l78 lab=trim2}
C {devices/lab_pin.sym} 2720 910 0 1 {name=l79 lab=sink2}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l80 lab=vss}
T {L=0.5 to keep off leakage far below the unit current} 2810 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=Mswitch2_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l81 lab=trim_n}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l82 lab=trim2_b}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l83 lab=sink2}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l84 lab=vss}
T {twin of the trim_p switch} 2810 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1320 0 0 {name=Mswitch3_p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1290 0 1 {name=l85 lab=trim_p}
C {devices/lab_pin.sym} 2680 1320 0 0 {name=l86 lab=trim3}
C {devices/lab_pin.sym} 2720 1350 0 1 {name=l87 lab=sink3}
C {devices/lab_pin.sym} 2720 1320 0 1 {name=l88 lab=vss}
T {L=0.5 to keep off leakage far below the unit current} 2810 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1540 0 0 {name=Mswitch3_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1510 0 1 {name=l89 lab=trim_n}
C {devices/lab_pin.sym} 2680 1540 0 0 {name=l90 lab=trim3_b}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l91 lab=sink3}
C {devices/lab_pin.sym} 2720 1540 0 1 {name=l92 lab=vss}
T {twin of the trim_p switch} 2810 1528 0 0 0.2 0.2 {}
T {bit inverters} 3540 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=Minverter0_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l93 lab=trim0_b}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l94 lab=trim0}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l96 lab=vdd}
T {minimum, static logic} 3710 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=Minverter0_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l97 lab=trim0_b}
C {devices/lab_pin.sym} 3580 220 0 0 {name=l98 lab=trim0}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l100 lab=vss}
T {minimum, static logic} 3710 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 440 0 0 {name=Minverter1_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l101 lab=trim1_b}
C {devices/lab_pin.sym} 3580 440 0 0 {name=l102 lab=trim1}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3620 440 0 1 {name=l104 lab=vdd}
T {minimum, static logic} 3710 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=Minverter1_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l105 lab=trim1_b}
C {devices/lab_pin.sym} 3580 660 0 0 {name=l106 lab=trim1}
C {devices/lab_pin.sym} 3620 690 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3620 660 0 1 {name=l108 lab=vss}
T {minimum, static logic} 3710 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 880 0 0 {name=Minverter2_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 910 0 1 {name=l109 lab=trim2_b}
C {devices/lab_pin.sym} 3580 880 0 0 {name=l110 lab=trim2}
C {devices/lab_pin.sym} 3620 850 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3620 880 0 1 {name=l112 lab=vdd}
T {minimum, static logic} 3710 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=Minverter2_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l113 lab=trim2_b}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l114 lab=trim2}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l116 lab=vss}
T {minimum, static logic} 3710 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1320 0 0 {name=Minverter3_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1350 0 1 {name=l117 lab=trim3_b}
C {devices/lab_pin.sym} 3580 1320 0 0 {name=l118 lab=trim3}
C {devices/lab_pin.sym} 3620 1290 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3620 1320 0 1 {name=l120 lab=vdd}
T {minimum, static logic} 3710 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1540 0 0 {name=Minverter3_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1510 0 1 {name=l121 lab=trim3_b}
C {devices/lab_pin.sym} 3580 1540 0 0 {name=l122 lab=trim3}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3620 1540 0 1 {name=l124 lab=vss}
T {minimum, static logic} 3710 1528 0 0 0.2 0.2 {}
T {wiring} 4440 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 4500 0 0 0 {name=Cw_trim_p m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=l125 lab=trim_p}
C {devices/lab_pin.sym} 4500 30 0 1 {name=l126 lab=vss}
T {wire load estimate} 4610 -12 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 220 0 0 {name=Cw_trim_n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 190 0 1 {name=l127 lab=trim_n}
C {devices/lab_pin.sym} 4500 250 0 1 {name=l128 lab=vss}
T {wire load estimate} 4610 208 0 0 0.2 0.2 {}
