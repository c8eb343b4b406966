v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vtp_lo}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vtp_hi}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=in}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {test capacitor} -60 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ctest model=cap_mim_m3_1 W=1.76 L=1.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=plate}
T {7.32 fF at tt in the model with its edge term, 4 ke- for 87.5 mV, top plate c0 on in} 110 -12 0 0 0.2 0.2 {}
T {plate switches} 840 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mhigh W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3 lab=vtp_hi}
C {devices/lab_pin.sym} 880 0 0 0 {name=l4 lab=tp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l5 lab=plate}
C {devices/lab_pin.sym} 920 0 0 1 {name=l6 lab=vss}
T {minimum nfet, passes up to 0.85 V at 1.7 V and settles the plate within 20 ns} 1010 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Mlow W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l7 lab=vtp_lo}
C {devices/lab_pin.sym} 880 220 0 0 {name=l8 lab=tp_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l9 lab=plate}
C {devices/lab_pin.sym} 920 220 0 1 {name=l10 lab=vss}
T {twin of Mhigh} 1010 208 0 0 0.2 0.2 {}
T {tp inverter} 1740 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Minverter_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l11 lab=tp_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l12 lab=tp}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14 lab=vdd}
T {minimum, drives one switch gate} 1910 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=Minverter_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l15 lab=tp_b}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l16 lab=tp}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l18 lab=vss}
T {minimum, drives one switch gate} 1910 208 0 0 0.2 0.2 {}
T {wiring} 2640 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 2700 0 0 0 {name=Cw_plate m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l19 lab=plate}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l20 lab=vss}
T {wire load estimate} 2810 -12 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 220 0 0 {name=Cw_in m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 190 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 2700 250 0 1 {name=l22 lab=vss}
T {wire load estimate} 2810 208 0 0 0.2 0.2 {}
