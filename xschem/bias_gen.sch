v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=boost}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=park}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=krum1}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=krum0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbn_tail}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbp_src}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vbp_casc}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vbn_casc}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vbn_krum}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vpre}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vbn_disc}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vbn_dac}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pd_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pd inverter, long for low power-down leakage} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=pd_n}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {pd inverter, long for low power-down leakage} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=boost_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=boost}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {boost inverter, long for low power-down leakage} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M2b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=boost_n}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=boost}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {boost inverter, long for low power-down leakage} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=krum0_n}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=krum0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {krum0 inverter, long for low power-down leakage} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M3b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=krum0_n}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=krum0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {krum0 inverter, long for low power-down leakage} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=krum1_n}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=krum1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {krum1 inverter, long for low power-down leakage} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M4b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=krum1_n}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=krum1}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdd}
T {krum1 inverter, long for low power-down leakage} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M47a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 lab=park_n}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=park}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
T {park inverter, long for low power-down leakage} -60 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=M47b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=park_n}
C {devices/lab_pin.sym} 240 160 0 0 {name=l38 lab=park}
C {devices/lab_pin.sym} 280 130 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 160 0 1 {name=l40 lab=vdd}
T {park inverter, long for low power-down leakage} 200 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l41 lab=nref}
C {devices/lab_pin.sym} 500 160 0 0 {name=l42 lab=nref}
C {devices/lab_pin.sym} 540 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l44 lab=vss}
T {iref diode, the 200 nA unit of every nmos leg} 460 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 1 {name=l45 lab=iref}
C {devices/lab_pin.sym} 760 160 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 800 190 0 1 {name=l47 lab=nref}
C {devices/lab_pin.sym} 800 160 0 1 {name=l48 lab=vss}
T {cascode gate one vgs above nref} 720 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l49 lab=iref}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l52 lab=vss}
T {power-down clamp} 980 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l53 lab=nref}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l56 lab=vss}
T {power-down clamp} 1240 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=M9a W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l57 lab=leg9}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l58 lab=nref}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l60 lab=vss}
T {pbias feed, one unit} 1500 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 160 0 0 {name=M9b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 1800 160 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l63 lab=leg9}
C {devices/lab_pin.sym} 1840 160 0 1 {name=l64 lab=vss}
T {cascode, holds the leg at the diode voltage} 1760 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M10a W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l65 lab=leg10}
C {devices/lab_pin.sym} -20 320 0 0 {name=l66 lab=nref}
C {devices/lab_pin.sym} 20 350 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l68 lab=vss}
T {vbp_src feed, one unit} -60 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=M10b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 1 {name=l69 lab=vbp_src}
C {devices/lab_pin.sym} 240 320 0 0 {name=l70 lab=iref}
C {devices/lab_pin.sym} 280 350 0 1 {name=l71 lab=leg10}
C {devices/lab_pin.sym} 280 320 0 1 {name=l72 lab=vss}
T {cascode, holds the leg at the diode voltage} 200 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=M11a W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l73 lab=leg11}
C {devices/lab_pin.sym} 500 320 0 0 {name=l74 lab=nref}
C {devices/lab_pin.sym} 540 350 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l76 lab=vss}
T {vbp_casc feed, half a unit} 460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=M11b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l77 lab=vbp_casc}
C {devices/lab_pin.sym} 760 320 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 800 350 0 1 {name=l79 lab=leg11}
C {devices/lab_pin.sym} 800 320 0 1 {name=l80 lab=vss}
T {cascode, holds the leg at the diode voltage} 720 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=M12a W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l81 lab=boost12}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l82 lab=nref}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l84 lab=vss}
T {boost, about twice the pbias feed} 980 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M12b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l86 lab=boost}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l87 lab=boost12}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l88 lab=vss}
T {boost switch, long for low off leakage} 1240 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M13a W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l89 lab=boost13}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l90 lab=nref}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l92 lab=vss}
T {boost, about twice the vbp_src feed} 1500 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 0 {name=M13b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l93 lab=vbp_src}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l94 lab=boost}
C {devices/lab_pin.sym} 1840 350 0 1 {name=l95 lab=boost13}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l96 lab=vss}
T {boost switch, long for low off leakage} 1760 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M14a W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l97 lab=boost14}
C {devices/lab_pin.sym} -20 480 0 0 {name=l98 lab=nref}
C {devices/lab_pin.sym} 20 510 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l100 lab=vss}
T {boost, about twice the vbp_casc feed} -60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M14b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l101 lab=vbp_casc}
C {devices/lab_pin.sym} 240 480 0 0 {name=l102 lab=boost}
C {devices/lab_pin.sym} 280 510 0 1 {name=l103 lab=boost14}
C {devices/lab_pin.sym} 280 480 0 1 {name=l104 lab=vss}
T {boost switch, long for low off leakage} 200 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M15[9:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l105 lab=pbias}
C {devices/lab_pin.sym} 500 480 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 540 450 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 1 {name=l108 lab=vdd}
T {pbias diode, ten 20 nA units} 460 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=M16 W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l109 lab=vbp_src}
C {devices/lab_pin.sym} 760 480 0 0 {name=l110 lab=vbp_src}
C {devices/lab_pin.sym} 800 450 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 800 480 0 1 {name=l112 lab=vdd}
T {one unit of the folding source, long for low noise} 720 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M17a W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l113 lab=vbp_casc_mid}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l114 lab=vbp_casc}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l116 lab=vdd}
T {long, folding node near vdd - 0.35 V} 980 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=M17b W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l117 lab=vbp_casc}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l118 lab=vbp_casc}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l119 lab=vbp_casc_mid}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l120 lab=vdd}
T {second half of the long diode} 1240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l121 lab=pbias}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l122 lab=pd_n}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l124 lab=vdd}
T {power-down clamp} 1500 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 480 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l125 lab=vbp_src}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l126 lab=pd_n}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l128 lab=vdd}
T {power-down clamp} 1760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l129 lab=vbp_casc}
C {devices/lab_pin.sym} -20 640 0 0 {name=l130 lab=pd_n}
C {devices/lab_pin.sym} 20 610 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l132 lab=vdd}
T {power-down clamp} -60 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M21[7:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 1 {name=l133 lab=vbn_tail}
C {devices/lab_pin.sym} 240 640 0 0 {name=l134 lab=pbias}
C {devices/lab_pin.sym} 280 610 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 280 640 0 1 {name=l136 lab=vdd}
T {vbn_tail feed, 8 units} 200 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M22[3:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l137 lab=vbn_casc}
C {devices/lab_pin.sym} 500 640 0 0 {name=l138 lab=pbias}
C {devices/lab_pin.sym} 540 610 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 540 640 0 1 {name=l140 lab=vdd}
T {vbn_casc feed, 4 units} 460 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=M23[4:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 1 {name=l141 lab=vbn_disc}
C {devices/lab_pin.sym} 760 640 0 0 {name=l142 lab=pbias}
C {devices/lab_pin.sym} 800 610 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 800 640 0 1 {name=l144 lab=vdd}
T {vbn_disc feed, 5 units} 720 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=M24 W=1 L=0.87 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l145 lab=vbn_dac}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l146 lab=pbias}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l148 lab=vdd}
T {vbn_dac feed 25 nA, shorter than a unit} 980 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=M25[5:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l149 lab=vbn_krum}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l150 lab=pbias}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l152 lab=vdd}
T {I_K base, 6 units for 10 x 12 nA} 1240 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=M26a W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l153 lab=krum0_leg}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l154 lab=pbias}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l156 lab=vdd}
T {krum0 step, one unit} 1500 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=M26b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l157 lab=vbn_krum}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l158 lab=krum0_n}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l159 lab=krum0_leg}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l160 lab=vdd}
T {krum0 switch} 1760 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M27a[1:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l161 lab=krum1_leg}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 lab=pbias}
C {devices/lab_pin.sym} 20 770 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l164 lab=vdd}
T {krum1 step, two units} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M27b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 1 {name=l165 lab=vbn_krum}
C {devices/lab_pin.sym} 240 800 0 0 {name=l166 lab=krum1_n}
C {devices/lab_pin.sym} 280 770 0 1 {name=l167 lab=krum1_leg}
C {devices/lab_pin.sym} 280 800 0 1 {name=l168 lab=vdd}
T {krum1 switch} 200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M28 W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l169 lab=vbn_tail}
C {devices/lab_pin.sym} 500 800 0 0 {name=l170 lab=vbn_tail}
C {devices/lab_pin.sym} 540 830 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 540 800 0 1 {name=l172 lab=vss}
T {one unit of the ota tail, long for low noise} 460 845 0 0 0.2 0.2 {}
T {Three long units in series lift vbn_casc, so that the long ota mirror keeps its saturation margin.} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M29_0 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l173 lab=vbn_casc_1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l174 lab=vbn_casc}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l176 lab=vss}
T {vbn_casc diode, unit 1 of 3 in series} 980 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M29_1 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l177 lab=vbn_casc_2}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l178 lab=vbn_casc}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l179 lab=vbn_casc_1}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l180 lab=vss}
T {vbn_casc diode, unit 2 of 3 in series} 1240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M29_2 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l181 lab=vbn_casc}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l182 lab=vbn_casc}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l183 lab=vbn_casc_2}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l184 lab=vss}
T {vbn_casc diode, unit 3 of 3 in series} 1500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=M30 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l185 lab=vbn_disc}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l186 lab=vbn_disc}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l188 lab=vss}
T {disc reference, fixed at W 1 L 2 and 100 nA} 1760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M31 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l189 lab=vbn_dac}
C {devices/lab_pin.sym} -20 960 0 0 {name=l190 lab=vbn_dac}
C {devices/lab_pin.sym} 20 990 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l192 lab=vss}
T {dac reference, fixed at W 1 L 4 and 25 nA} -60 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=M32_0 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l193 lab=vbn_krum}
C {devices/lab_pin.sym} 240 960 0 0 {name=l194 lab=vbn_krum}
C {devices/lab_pin.sym} 280 990 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l196 lab=vss}
T {I_K diode, unit 1 of 10} 200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=M32_1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l197 lab=vbn_krum}
C {devices/lab_pin.sym} 500 960 0 0 {name=l198 lab=vbn_krum}
C {devices/lab_pin.sym} 540 990 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 540 960 0 1 {name=l200 lab=vss}
T {I_K diode, unit 2 of 10} 460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=M32_2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l201 lab=vbn_krum}
C {devices/lab_pin.sym} 760 960 0 0 {name=l202 lab=vbn_krum}
C {devices/lab_pin.sym} 800 990 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 800 960 0 1 {name=l204 lab=vss}
T {I_K diode, unit 3 of 10} 720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=M32_3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l205 lab=vbn_krum}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l206 lab=vbn_krum}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l208 lab=vss}
T {I_K diode, unit 4 of 10} 980 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=M32_4 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l209 lab=vbn_krum}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l210 lab=vbn_krum}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l212 lab=vss}
T {I_K diode, unit 5 of 10} 1240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=M32_5 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l213 lab=vbn_krum}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l214 lab=vbn_krum}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l216 lab=vss}
T {I_K diode, unit 6 of 10} 1500 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=M32_6 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l217 lab=vbn_krum}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l218 lab=vbn_krum}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l220 lab=vss}
T {I_K diode, unit 7 of 10} 1760 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M32_7 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l221 lab=vbn_krum}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l222 lab=vbn_krum}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l224 lab=vss}
T {I_K diode, unit 8 of 10} -60 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=M32_8 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1090 0 1 {name=l225 lab=vbn_krum}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l226 lab=vbn_krum}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 280 1120 0 1 {name=l228 lab=vss}
T {I_K diode, unit 9 of 10} 200 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=M32_9 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l229 lab=vbn_krum}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l230 lab=vbn_krum}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l232 lab=vss}
T {I_K diode, unit 10 of 10} 460 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=M33 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l233 lab=vbn_tail}
C {devices/lab_pin.sym} 760 1120 0 0 {name=l234 lab=pd}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l236 lab=vss}
T {power-down clamp} 720 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1120 0 0 {name=M34 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l237 lab=vbn_casc}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l238 lab=pd}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l240 lab=vss}
T {power-down clamp} 980 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1090 0 1 {name=l241 lab=vbn_disc}
C {devices/lab_pin.sym} 1280 1120 0 0 {name=l242 lab=pd}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1320 1120 0 1 {name=l244 lab=vss}
T {power-down clamp} 1240 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1120 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l245 lab=vbn_dac}
C {devices/lab_pin.sym} 1540 1120 0 0 {name=l246 lab=pd}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l248 lab=vss}
T {power-down clamp} 1500 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1120 0 0 {name=M37 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1090 0 1 {name=l249 lab=vbn_krum}
C {devices/lab_pin.sym} 1800 1120 0 0 {name=l250 lab=pd}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1840 1120 0 1 {name=l252 lab=vss}
T {power-down clamp} 1760 1165 0 0 0.2 0.2 {}
T {The sink is 27 units, not 25.6, because the 16-unit stack sits 2.5 mV below 16 parallel units at tt.} -60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1280 0 0 {name=M38a[5:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l253 lab=rep_ref_leg}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l254 lab=pbias}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l256 lab=vdd}
T {copy of the I_K base feed} 200 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1280 0 0 {name=M38b W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l257 lab=rep_ref}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l258 lab=park_n}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l259 lab=rep_ref_leg}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l260 lab=vdd}
T {replica reference only while parked} 460 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1280 0 0 {name=M38c W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l261 lab=rep_k0_leg}
C {devices/lab_pin.sym} 760 1280 0 0 {name=l262 lab=pbias}
C {devices/lab_pin.sym} 800 1250 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l264 lab=vdd}
T {copy of the krum0 step} 720 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1280 0 0 {name=M38d W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l265 lab=rep_ref_leg}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l266 lab=krum0_n}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l267 lab=rep_k0_leg}
C {devices/lab_pin.sym} 1060 1280 0 1 {name=l268 lab=vdd}
T {krum0 switch} 980 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1280 0 0 {name=M38e[1:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l269 lab=rep_k1_leg}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=l270 lab=pbias}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l272 lab=vdd}
T {copy of the krum1 step} 1240 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1280 0 0 {name=M38f W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1310 0 1 {name=l273 lab=rep_ref_leg}
C {devices/lab_pin.sym} 1540 1280 0 0 {name=l274 lab=krum1_n}
C {devices/lab_pin.sym} 1580 1250 0 1 {name=l275 lab=rep_k1_leg}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l276 lab=vdd}
T {krum1 switch} 1500 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1280 0 0 {name=M38g[2:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1250 0 1 {name=l277 lab=rep_ref}
C {devices/lab_pin.sym} 1800 1280 0 0 {name=l278 lab=rep_ref}
C {devices/lab_pin.sym} 1840 1310 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1840 1280 0 1 {name=l280 lab=vss}
T {replica reference diode, 3 units} 1760 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M38h W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l281 lab=rep_ref}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l282 lab=pd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l284 lab=vss}
T {power-down clamp} -60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M38i[26:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l285 lab=rep_sum}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l286 lab=rep_ref}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l288 lab=vss}
T {replica sink, 27 units for 256 I_K / 3 with the stack offset} 200 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=M39 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l289 lab=rep_park}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l290 lab=iref}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l291 lab=rep_sum}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l292 lab=vss}
T {replica sink cascode} 460 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=M40 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l293 lab=vpre}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l294 lab=park}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l295 lab=rep_park}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l296 lab=vss}
T {replica sink only while parked} 720 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=M46a[1:0] W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l297 lab=rep_offset}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l298 lab=pbias}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l300 lab=vdd}
T {returns 256 x 0.5 nA / 3 to vpre, 2 units} 980 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=M46b W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l301 lab=vpre}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l302 lab=park_n}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l303 lab=rep_offset}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l304 lab=vdd}
T {offset only while parked} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1440 0 0 {name=M41_0 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l305 lab=vpre}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l306 lab=vpre}
C {devices/lab_pin.sym} 1580 1410 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l308 lab=vdd}
T {replica, unit 1 of 16 in parallel, T2 unit} 1500 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1440 0 0 {name=M41_1 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 1 {name=l309 lab=vpre}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l310 lab=vpre}
C {devices/lab_pin.sym} 1840 1410 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1840 1440 0 1 {name=l312 lab=vdd}
T {replica, unit 2 of 16 in parallel, T2 unit} 1760 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M41_2 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l313 lab=vpre}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l314 lab=vpre}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l316 lab=vdd}
T {replica, unit 3 of 16 in parallel, T2 unit} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=M41_3 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l317 lab=vpre}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l318 lab=vpre}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l320 lab=vdd}
T {replica, unit 4 of 16 in parallel, T2 unit} 200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M41_4 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l321 lab=vpre}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l322 lab=vpre}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l324 lab=vdd}
T {replica, unit 5 of 16 in parallel, T2 unit} 460 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=M41_5 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l325 lab=vpre}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l326 lab=vpre}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l328 lab=vdd}
T {replica, unit 6 of 16 in parallel, T2 unit} 720 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=M41_6 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l329 lab=vpre}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l330 lab=vpre}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l332 lab=vdd}
T {replica, unit 7 of 16 in parallel, T2 unit} 980 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M41_7 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l333 lab=vpre}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l334 lab=vpre}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l336 lab=vdd}
T {replica, unit 8 of 16 in parallel, T2 unit} 1240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1600 0 0 {name=M41_8 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l337 lab=vpre}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l338 lab=vpre}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l340 lab=vdd}
T {replica, unit 9 of 16 in parallel, T2 unit} 1500 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1600 0 0 {name=M41_9 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1630 0 1 {name=l341 lab=vpre}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l342 lab=vpre}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l344 lab=vdd}
T {replica, unit 10 of 16 in parallel, T2 unit} 1760 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M41_10 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l345 lab=vpre}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l346 lab=vpre}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l348 lab=vdd}
T {replica, unit 11 of 16 in parallel, T2 unit} -60 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=M41_11 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l349 lab=vpre}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l350 lab=vpre}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l352 lab=vdd}
T {replica, unit 12 of 16 in parallel, T2 unit} 200 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1760 0 0 {name=M41_12 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l353 lab=vpre}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l354 lab=vpre}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l356 lab=vdd}
T {replica, unit 13 of 16 in parallel, T2 unit} 460 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1760 0 0 {name=M41_13 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l357 lab=vpre}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l358 lab=vpre}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l360 lab=vdd}
T {replica, unit 14 of 16 in parallel, T2 unit} 720 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=M41_14 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l361 lab=vpre}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l362 lab=vpre}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l364 lab=vdd}
T {replica, unit 15 of 16 in parallel, T2 unit} 980 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1760 0 0 {name=M41_15 W=16 L=0.3 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l365 lab=vpre}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l366 lab=vpre}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l368 lab=vdd}
T {replica, unit 16 of 16 in parallel, T2 unit} 1240 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1760 0 0 {name=M42a[9:0] W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l369 lab=boost_sum}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l370 lab=nref}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 1580 1760 0 1 {name=l372 lab=vss}
T {boost sink, ten 200 nA units, inexact on purpose} 1500 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1760 0 0 {name=M42b W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1730 0 1 {name=l373 lab=vpre}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l374 lab=boost}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l375 lab=boost_sum}
C {devices/lab_pin.sym} 1840 1760 0 1 {name=l376 lab=vss}
T {boost switch} 1760 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M45 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l377 lab=vpre}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l378 lab=pd_n}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l380 lab=vdd}
T {power-down clamp} -60 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1920 0 0 {name=Cw_vbn_krum m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1890 0 1 {name=l381 lab=vbn_krum}
C {devices/lab_pin.sym} 260 1950 0 1 {name=l382 lab=vss}
T {wire load estimate} 200 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1920 0 0 {name=Cw_vpre m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1890 0 1 {name=l383 lab=vpre}
C {devices/lab_pin.sym} 520 1950 0 1 {name=l384 lab=vss}
T {wire load estimate} 460 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1920 0 0 {name=Cw_pbias m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1890 0 1 {name=l385 lab=pbias}
C {devices/lab_pin.sym} 780 1950 0 1 {name=l386 lab=vss}
T {wire load estimate} 720 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1920 0 0 {name=Cw_nref m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1890 0 1 {name=l387 lab=nref}
C {devices/lab_pin.sym} 1040 1950 0 1 {name=l388 lab=vss}
T {wire load estimate} 980 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1920 0 0 {name=Cw_vbp_src m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l389 lab=vbp_src}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l390 lab=vss}
T {wire load estimate} 1240 1965 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1920 0 0 {name=Cw_vbn_tail m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1560 1890 0 1 {name=l391 lab=vbn_tail}
C {devices/lab_pin.sym} 1560 1950 0 1 {name=l392 lab=vss}
T {wire load estimate} 1500 1965 0 0 0.2 0.2 {}
