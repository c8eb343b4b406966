v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vgnd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vfbk}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=lk}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vpre}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=park}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbn_tail}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vbp_src}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vbp_casc}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vbn_casc}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vbn_krum}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=disc}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vbn_timer}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=10 L=0.25 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=fold_in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, low vt for its low 1/f noise, 4 uA near weak inversion, short for a small C_in} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=10 L=0.25 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=fold_ref}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vgnd}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {reference side, same as M1} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3[39:0] W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vbn_tail}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {tail 6.3 uA, 40 units of the bias diode, long for low noise on the tail node} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4[23:0] W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=fold_in}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=vbp_src}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {folding source 4.7 uA, 24 units, half again above half the tail so that no mismatch of the bias lines lets the tail collapse a folding node} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5[23:0] W=0.5 L=3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=fold_ref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vbp_src}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {same as M4} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=ota_out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vbp_casc}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=fold_in}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {cascode 1.1 uA, short for a high folding pole} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=vbp_casc}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l27 lab=fold_ref}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {same as M6} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbn_casc}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=mirror_low}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {mirror cascode, low vt for output swing} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 lab=ota_out}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=vbn_casc}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=out_low}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
T {output cascode, same as M8} -60 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=M9 W=0.42 L=5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 1 {name=l37 lab=mirror_low}
C {devices/lab_pin.sym} 240 160 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 280 190 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 160 0 1 {name=l40 lab=vss}
T {mirror, narrow and long for low gm and 1/f noise} 200 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=M10 W=0.42 L=5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l41 lab=out_low}
C {devices/lab_pin.sym} 500 160 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 540 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l44 lab=vss}
T {same as M9} 460 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 160 0 0 {name=C1 model=cap_mim_m3_1 W=2.14 L=2.14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 130 0 1 {name=l45 lab=in}
C {devices/lab_pin.sym} 780 190 0 1 {name=l46 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 160 0 0 {name=C2 model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l47 lab=ota_out}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M11[1:0] W=0.42 L=3.4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l51 lab=krum_tail}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l52 lab=vss}
T {T3, two units, long so the pair tail sits low, drain on vdd} 1240 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=M12[1:0] W=0.42 L=3.4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l53 lab=in}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l54 lab=vfbk}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l55 lab=krum_tail}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l56 lab=vss}
T {T4, two units as T3, since the leakage loop holds the pair at I_K/2 each} 1500 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M14_0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l300 lab=krum_tail}
C {devices/lab_pin.sym} -20 320 0 0 {name=l301 lab=vbn_krum}
C {devices/lab_pin.sym} 20 350 0 1 {name=l302 lab=krum_tail_1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l303 lab=vss}
T {I_K tail, drain unit of eight in series} -60 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M14_1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l304 lab=krum_tail_1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l305 lab=vbn_krum}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l306 lab=krum_tail_2}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l307 lab=vss}
T {I_K tail, unit 2 of 8} -60 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1280 0 0 {name=M14_2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l308 lab=krum_tail_2}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l309 lab=vbn_krum}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l310 lab=krum_tail_3}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l311 lab=vss}
T {I_K tail, unit 3 of 8} 200 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=M14_3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l312 lab=krum_tail_3}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l313 lab=vbn_krum}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l314 lab=krum_tail_4}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l315 lab=vss}
T {I_K tail, unit 4 of 8} 460 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1280 0 0 {name=M14_4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1250 0 1 {name=l316 lab=krum_tail_4}
C {devices/lab_pin.sym} 760 1280 0 0 {name=l317 lab=vbn_krum}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l318 lab=krum_tail_5}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l319 lab=vss}
T {I_K tail, unit 5 of 8} 720 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1280 0 0 {name=M14_5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l320 lab=krum_tail_5}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l321 lab=vbn_krum}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l322 lab=krum_tail_6}
C {devices/lab_pin.sym} 1060 1280 0 1 {name=l323 lab=vss}
T {I_K tail, unit 6 of 8} 980 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1280 0 0 {name=M14_6 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l324 lab=krum_tail_6}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=l325 lab=vbn_krum}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l326 lab=krum_tail_7}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l327 lab=vss}
T {I_K tail, unit 7 of 8} 1240 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1280 0 0 {name=M14_7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1250 0 1 {name=l328 lab=krum_tail_7}
C {devices/lab_pin.sym} 1540 1280 0 0 {name=l329 lab=vbn_krum}
C {devices/lab_pin.sym} 1580 1310 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l331 lab=vss}
T {I_K tail, unit 8 of 8} 1500 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M20 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 1 {name=l65 lab=t1_1}
C {devices/lab_pin.sym} 500 320 0 0 {name=l66 lab=lk}
C {devices/lab_pin.sym} 540 290 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 540 320 0 1 {name=l68 lab=vdd}
T {T1, unit 1 of 16 in series} 460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=M21 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 350 0 1 {name=l69 lab=t1_2}
C {devices/lab_pin.sym} 760 320 0 0 {name=l70 lab=lk}
C {devices/lab_pin.sym} 800 290 0 1 {name=l71 lab=t1_1}
C {devices/lab_pin.sym} 800 320 0 1 {name=l72 lab=vdd}
T {T1, unit 2 of 16 in series} 720 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M22 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l73 lab=t1_3}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l74 lab=lk}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l75 lab=t1_2}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l76 lab=vdd}
T {T1, unit 3 of 16 in series} 980 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=M23 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l77 lab=t1_4}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l78 lab=lk}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l79 lab=t1_3}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l80 lab=vdd}
T {T1, unit 4 of 16 in series} 1240 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 320 0 0 {name=M24 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l81 lab=t1_5}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l82 lab=lk}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l83 lab=t1_4}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l84 lab=vdd}
T {T1, unit 5 of 16 in series} 1500 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 320 0 0 {name=M25 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 350 0 1 {name=l85 lab=t1_6}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l86 lab=lk}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l87 lab=t1_5}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l88 lab=vdd}
T {T1, unit 6 of 16 in series} 1760 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M26 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l89 lab=t1_7}
C {devices/lab_pin.sym} -20 480 0 0 {name=l90 lab=lk}
C {devices/lab_pin.sym} 20 450 0 1 {name=l91 lab=t1_6}
C {devices/lab_pin.sym} 20 480 0 1 {name=l92 lab=vdd}
T {T1, unit 7 of 16 in series} -60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=M27 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 510 0 1 {name=l93 lab=t1_8}
C {devices/lab_pin.sym} 240 480 0 0 {name=l94 lab=lk}
C {devices/lab_pin.sym} 280 450 0 1 {name=l95 lab=t1_7}
C {devices/lab_pin.sym} 280 480 0 1 {name=l96 lab=vdd}
T {T1, unit 8 of 16 in series} 200 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M28 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l97 lab=t1_9}
C {devices/lab_pin.sym} 500 480 0 0 {name=l98 lab=lk}
C {devices/lab_pin.sym} 540 450 0 1 {name=l99 lab=t1_8}
C {devices/lab_pin.sym} 540 480 0 1 {name=l100 lab=vdd}
T {T1, unit 9 of 16 in series} 460 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=M29 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l101 lab=t1_10}
C {devices/lab_pin.sym} 760 480 0 0 {name=l102 lab=lk}
C {devices/lab_pin.sym} 800 450 0 1 {name=l103 lab=t1_9}
C {devices/lab_pin.sym} 800 480 0 1 {name=l104 lab=vdd}
T {T1, unit 10 of 16 in series} 720 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M30 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l105 lab=t1_11}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l106 lab=lk}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l107 lab=t1_10}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l108 lab=vdd}
T {T1, unit 11 of 16 in series} 980 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=M31 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l109 lab=t1_12}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l110 lab=lk}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l111 lab=t1_11}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l112 lab=vdd}
T {T1, unit 12 of 16 in series} 1240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=M32 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l113 lab=t1_13}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l114 lab=lk}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l115 lab=t1_12}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l116 lab=vdd}
T {T1, unit 13 of 16 in series} 1500 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 480 0 0 {name=M33 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l117 lab=t1_14}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l118 lab=lk}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l119 lab=t1_13}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l120 lab=vdd}
T {T1, unit 14 of 16 in series} 1760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M34 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l121 lab=t1_15}
C {devices/lab_pin.sym} -20 640 0 0 {name=l122 lab=lk}
C {devices/lab_pin.sym} 20 610 0 1 {name=l123 lab=t1_14}
C {devices/lab_pin.sym} 20 640 0 1 {name=l124 lab=vdd}
T {T1, unit 15 of 16 in series} -60 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M35 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 1 {name=l125 lab=in}
C {devices/lab_pin.sym} 240 640 0 0 {name=l126 lab=lk}
C {devices/lab_pin.sym} 280 610 0 1 {name=l127 lab=t1_15}
C {devices/lab_pin.sym} 280 640 0 1 {name=l128 lab=vdd}
T {T1, unit 16 of 16 in series} 200 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M50 W=10 L=1.8 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l162 lab=lk}
C {devices/lab_pin.sym} 540 830 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 540 800 0 1 {name=l164 lab=vss}
T {Cleak 0.15 pF, a loop time constant near 2.5 us with T1, fast enough to follow a leakage ramp of 1 nA in 10 us} 460 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M51 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l165 lab=park_n}
C {devices/lab_pin.sym} 760 800 0 0 {name=l166 lab=park}
C {devices/lab_pin.sym} 800 830 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l168 lab=vss}
T {park inverter, long for low power-down leakage} 720 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M52 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l169 lab=park_n}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l170 lab=park}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l172 lab=vdd}
T {park inverter, long for low power-down leakage} 980 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l173 lab=in}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l174 lab=park}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l175 lab=ota_out}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l176 lab=vss}
T {follower switch, in to the amplifier output while parked, minimum for low charge injection} 1240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l177 lab=in}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l178 lab=park_n}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l179 lab=ota_out}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l180 lab=vdd}
T {follower switch, cancels the M53 overlap charge} 1500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 800 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l181 lab=out}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l182 lab=park}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l183 lab=vfbk}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l184 lab=vss}
T {out switch, low vt since out sits at 1.1 V} 1760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l185 lab=out}
C {devices/lab_pin.sym} -20 960 0 0 {name=l186 lab=park_n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l187 lab=vfbk}
C {devices/lab_pin.sym} 20 960 0 1 {name=l188 lab=vdd}
T {out switch, pmos half} -60 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 960 0 0 {name=M57 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l189 lab=lk}
C {devices/lab_pin.sym} 240 960 0 0 {name=l190 lab=park}
C {devices/lab_pin.sym} 280 990 0 1 {name=l191 lab=vpre}
C {devices/lab_pin.sym} 280 960 0 1 {name=l192 lab=vss}
T {lk switch, low vt since lk sits near 1.1 V} 200 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 960 0 0 {name=M59 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l193 lab=lk}
C {devices/lab_pin.sym} 500 960 0 0 {name=l194 lab=park_n}
C {devices/lab_pin.sym} 540 990 0 1 {name=l195 lab=lk}
C {devices/lab_pin.sym} 540 960 0 1 {name=l196 lab=vss}
T {half-size dummy for the M57 charge} 460 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 960 0 0 {name=M58 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 990 0 1 {name=l197 lab=lk}
C {devices/lab_pin.sym} 760 960 0 0 {name=l198 lab=park_n}
C {devices/lab_pin.sym} 800 930 0 1 {name=l199 lab=vpre}
C {devices/lab_pin.sym} 800 960 0 1 {name=l200 lab=vdd}
T {lk switch, long pmos for low off leakage at ff} 720 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M60 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l332 lab=holder_tail}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l333 lab=vbn_krum}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l335 lab=vss}
T {holder tail, near 20 nA from one long unit on the tail line, which keeps the loop below the poles of the T1 stack} -60 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M61 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l336 lab=lk}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l337 lab=holder_in}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l338 lab=holder_tail}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l339 lab=vss}
T {holder input on out, wide for its offset, which sets the rest level} 200 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=M62 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l340 lab=holder_mirror}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l341 lab=vfbk}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l342 lab=holder_tail}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l343 lab=vss}
T {holder input on vfbk, as M61} 460 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=M63 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l344 lab=holder_mirror}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l345 lab=holder_mirror}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l347 lab=vdd}
T {holder mirror diode, short so that it settles within the wake} 720 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=M64 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l348 lab=lk}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l349 lab=holder_mirror}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l351 lab=vdd}
T {holder mirror output into lk, as M63} 980 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1440 0 0 {name=M65 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l352 lab=holder_in}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l353 lab=hold_n}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l354 lab=out}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l355 lab=vss}
T {holder input on out between hits, low vt since out sits at 1.1 V} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1440 0 0 {name=M66 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1410 0 1 {name=l356 lab=holder_in}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l357 lab=hold}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l358 lab=vfbk}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l359 lab=vss}
T {holder input on vfbk during a hit, so that the holder gives no current} 1500 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1440 0 0 {name=M70 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1410 0 1 {name=l360 lab=timer}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l361 lab=vbn_timer}
C {devices/lab_pin.sym} 1840 1470 0 1 {name=l362 lab=timer_low}
C {devices/lab_pin.sym} 1840 1440 0 1 {name=l363 lab=vss}
T {timer discharge, two units of L 16 in series for near I_K/4, since no longer unit has a model, gates on the unfiltered Krummenacher diode} 1760 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M77 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l364 lab=timer_low}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l365 lab=vbn_timer}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l366 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l367 lab=vss}
T {timer discharge, lower unit} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=M67 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l368 lab=settle}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l369 lab=holder_mirror}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l371 lab=vdd}
T {settle charge, one unit of the holder mirror} 200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M68 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l372 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l373 lab=settle}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l374 lab=vss}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l375 lab=vss}
T {settle capacitor, 35 fF, which M67 charges to the inverter threshold 5 to 7 us after park falls} 460 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=M69 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l376 lab=settle}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l377 lab=park}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l378 lab=vss}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l379 lab=vss}
T {settle reset while parked} 720 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M78 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l380 lab=settle_n}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l381 lab=settle}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l382 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l383 lab=vss}
T {settle inverter, long so the slow ramp draws little current} 980 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M79 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l384 lab=settle_n}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l385 lab=settle}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l387 lab=vdd}
T {settle inverter} 1240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=M80 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l388 lab=timer}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l389 lab=arm_n}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l390 lab=vss}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l391 lab=vss}
T {holds the timer at vss until the channel is armed} 1500 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1600 0 0 {name=M71 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l392 lab=hold_n}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l393 lab=disc}
C {devices/lab_pin.sym} 1840 1630 0 1 {name=l394 lab=nand_low}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l395 lab=vss}
T {hold gate} 1760 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M72 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l396 lab=nand_low}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l397 lab=timer}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l398 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l399 lab=vss}
T {hold gate} -60 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=M73 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l400 lab=hold_n}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l401 lab=disc}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l403 lab=vdd}
T {hold gate} 200 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1760 0 0 {name=M74 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l404 lab=hold_n}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l405 lab=timer}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l407 lab=vdd}
T {hold gate} 460 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1760 0 0 {name=M75 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l408 lab=hold}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l409 lab=hold_n}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l410 lab=vss}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l411 lab=vss}
T {hold inverter} 720 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=M76 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l412 lab=hold}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l413 lab=hold_n}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l415 lab=vdd}
T {hold inverter} 980 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1760 0 0 {name=C3 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l416 lab=disc_late}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l417 lab=timer}
T {timer coupling, 58 fF, lifts the timer one inverter after disc rises so that the hold lasts about 12 us and is off at DC} 1240 1805 0 0 0.2 0.2 {}
T {Cf 10.49 fF, to which the wiring from in to the amplifier output adds 0.7 fF} 720 205 0 0 0.2 0.2 {}
T {load, keeps the crossover near 5 MHz at the higher pair current} 980 205 0 0 0.2 0.2 {}
T {Eight short units in series in place of one device: the lower units degenerate the drain unit up to about 1 MHz, which cuts the tail noise that reaches in by about a third. The bias diode uses the same stack.} 200 1200 0 0 0.2 0.2 {}
T {T1 is sixteen narrow long units in series, in moderate inversion, so that a precharge error of lk moves its current little. The holder M60 to M64 integrates out against vfbk on Cleak, so out rests at vfbk and the pair balanced at every leakage, and the discharge stays at I_K/2.} 200 320 0 0 0.2 0.2 {}
T {While disc is high the hold puts vfbk on the input of the holder in place of out, so that lk keeps its charge through the hit. The rising edge of disc starts the hold through C3, and M70 ends it about 12 us later, beyond the ToT of the largest hit that the counter resolves, so that a disc held high by a wrong lk cannot freeze the loop. At DC the timer sits at vss and the hold is off, which keeps the operating point unique. M80 holds the timer at vss while parked and until out has stayed above vth for about 1 us after the park release, so that the holder removes the release transient even when disc rises on it. From then until the settle node rises, 5 to 7 us after the release, M89 and M90 end each hold after about 2 us, so that a disc held high by the release transient freezes lk only briefly, while every hit in the range is held whole.} 200 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M81 W=0.42 L=12 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l418 lab=vdd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l419 lab=vbp_src}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l420 lab=arm_charge}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l421 lab=vdd}
T {arm charge, two units of L 12 on the folding source bias} -60 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1920 0 0 {name=M82 W=0.42 L=12 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1890 0 1 {name=l422 lab=arm_charge}
C {devices/lab_pin.sym} 240 1920 0 0 {name=l423 lab=vbp_src}
C {devices/lab_pin.sym} 280 1950 0 1 {name=l424 lab=arm}
C {devices/lab_pin.sym} 280 1920 0 1 {name=l425 lab=vdd}
T {arm charge, second unit} 200 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=M83 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1890 0 1 {name=l426 lab=vss}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l427 lab=arm}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l428 lab=vss}
C {devices/lab_pin.sym} 540 1920 0 1 {name=l429 lab=vss}
T {arm capacitor, 35 fF, charged to the inverter threshold about 1 us after disc last fell} 460 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1920 0 0 {name=M84 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1890 0 1 {name=l430 lab=arm}
C {devices/lab_pin.sym} 760 1920 0 0 {name=l431 lab=park}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l432 lab=vss}
C {devices/lab_pin.sym} 800 1920 0 1 {name=l433 lab=vss}
T {arm reset while parked} 720 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=M85 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1890 0 1 {name=l434 lab=arm}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l435 lab=disc}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l436 lab=arm_clear}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l437 lab=vss}
T {arm reset while disc is high, until armed} 980 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1920 0 0 {name=M86 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1890 0 1 {name=l438 lab=arm_clear}
C {devices/lab_pin.sym} 1280 1920 0 0 {name=l439 lab=arm_n}
C {devices/lab_pin.sym} 1320 1950 0 1 {name=l440 lab=vss}
C {devices/lab_pin.sym} 1320 1920 0 1 {name=l441 lab=vss}
T {arm reset, released once armed} 1240 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1920 0 0 {name=M87 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1890 0 1 {name=l442 lab=arm_n}
C {devices/lab_pin.sym} 1540 1920 0 0 {name=l443 lab=arm}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l444 lab=vss}
C {devices/lab_pin.sym} 1580 1920 0 1 {name=l445 lab=vss}
T {arm inverter, long so the slow ramp draws little current} 1500 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1920 0 0 {name=M88 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1890 0 1 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 1800 1920 0 0 {name=l447 lab=arm}
C {devices/lab_pin.sym} 1840 1950 0 1 {name=l448 lab=arm_n}
C {devices/lab_pin.sym} 1840 1920 0 1 {name=l449 lab=vdd}
T {arm inverter} 1760 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M89 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l450 lab=timer}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l451 lab=settle_n}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l452 lab=short_low}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l453 lab=vss}
T {short hold until settled, switch, short so that its channel stays off the timer} -60 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2080 0 0 {name=M90 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2050 0 1 {name=l454 lab=short_low}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l455 lab=vbn_timer}
C {devices/lab_pin.sym} 280 2110 0 1 {name=l456 lab=vss}
C {devices/lab_pin.sym} 280 2080 0 1 {name=l457 lab=vss}
T {short hold source, about four times the timer discharge} 200 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=M91 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l458 lab=disc_n}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l459 lab=disc}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l460 lab=vss}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l461 lab=vss}
T {disc inverter} 460 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2080 0 0 {name=M92 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2050 0 1 {name=l462 lab=vdd}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l463 lab=disc}
C {devices/lab_pin.sym} 800 2110 0 1 {name=l464 lab=disc_n}
C {devices/lab_pin.sym} 800 2080 0 1 {name=l465 lab=vdd}
T {disc inverter} 720 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=M93 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l466 lab=disc_late}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l467 lab=disc_n}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l468 lab=vss}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l469 lab=vss}
T {timer drive, one inverter after disc_n} 980 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2080 0 0 {name=M94 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l470 lab=vdd}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l471 lab=disc_n}
C {devices/lab_pin.sym} 1320 2110 0 1 {name=l472 lab=disc_late}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l473 lab=vdd}
T {timer drive, wide for C3} 1240 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=M95 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l474 lab=timer}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l475 lab=disc_n}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l476 lab=vss}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l477 lab=vss}
T {holds the timer at vss while disc is low, so that the falling edge leaves it there} 1500 2125 0 0 0.2 0.2 {}
T {While parked the amplifier drives in as a follower through M53 and M54, and out waits at vfbk apart from the amplifier output, so that Cf takes the amplifier offset before the release and the Krummenacher pair has no offset charge to remove after it.} -60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2320 0 0 {name=M96 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l478 lab=ota_out}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l479 lab=park_n}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l480 lab=out}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l481 lab=vss}
T {output switch, open while parked, low vt since out sits at 1.1 V} -60 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2320 0 0 {name=M97 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2290 0 1 {name=l482 lab=ota_out}
C {devices/lab_pin.sym} 240 2320 0 0 {name=l483 lab=park}
C {devices/lab_pin.sym} 280 2350 0 1 {name=l484 lab=out}
C {devices/lab_pin.sym} 280 2320 0 1 {name=l485 lab=vdd}
T {output switch, pmos half} 200 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2320 0 0 {name=M98 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2290 0 1 {name=l486 lab=ota_out}
C {devices/lab_pin.sym} 500 2320 0 0 {name=l487 lab=park}
C {devices/lab_pin.sym} 540 2350 0 1 {name=l488 lab=follower_load}
C {devices/lab_pin.sym} 540 2320 0 1 {name=l489 lab=vss}
T {follower load switch, low vt since in sits at 0.9 V} 460 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2320 0 0 {name=M99 W=12 L=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2290 0 1 {name=l490 lab=vss}
C {devices/lab_pin.sym} 760 2320 0 0 {name=l491 lab=follower_load}
C {devices/lab_pin.sym} 800 2350 0 1 {name=l492 lab=vss}
C {devices/lab_pin.sym} 800 2320 0 1 {name=l493 lab=vss}
T {follower load, about 1.3 pF, without which the follower rings at ss} 720 2365 0 0 0.2 0.2 {}
T {The timer's units and the short hold source take their gates from the Krummenacher diode ahead of its filter, because their channel charge moves with each kick of the timer and on the filtered vbn_krum it would shift the Krummenacher tail.} -60 2480 0 0 0.2 0.2 {}
