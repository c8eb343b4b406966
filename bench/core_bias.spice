* the amplifier core alone, biased from the bench: one kit diode for each of the core's bias lines,
* in the unit that the core mirrors, fed the unit current that the bias generator gives it at tail
* code 0, and the discriminator's input device as the load on out

.subckt core_bench in vgnd vfbk vdd
xamp in out vgnd vfbk lk vpre park vbn_tail vbp_src vbp_casc vbn_casc vbn_krum vdd 0 disc vbn_krum csa_core

.param unit_tail=155n unit_source=196n unit_pcasc=95n unit_ncasc=80n unit_krum=8n

itail vdd vbn_tail dc {unit_tail}
xtail vbn_tail vbn_tail 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

isource vbp_src 0 dc {unit_source}
xsource vbp_src vbp_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

ipcasc vbp_casc 0 dc {unit_pcasc}
xpcasc0 pcasc_mid vbp_casc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcasc1 vbp_casc vbp_casc pcasc_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

incasc vdd vbn_casc dc {unit_ncasc}
xncasc0 vbn_casc vbn_casc ncasc_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncasc1 ncasc_1 vbn_casc ncasc_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncasc2 ncasc_2 vbn_casc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one stack of the Krummenacher tail's eight units in series
ikrum vdd vbn_krum dc {unit_krum}
xkrum0 vbn_krum vbn_krum krum_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum1 krum_1 vbn_krum krum_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum2 krum_2 vbn_krum krum_3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum3 krum_3 vbn_krum krum_4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum4 krum_4 vbn_krum krum_5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum5 krum_5 vbn_krum krum_6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum6 krum_6 vbn_krum krum_7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkrum7 krum_7 vbn_krum 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* awake, parked lines released, vpre pulled up as the bias generator leaves it after park
vpark park_drive 0 0
rpark park_drive park 1k
vvpre vpre_drive 0 {vdd}
rvpre vpre_drive vpre 100k

* disc low at rest, from the discriminator's output inverter
vdisc disc_drive 0 0
rdisc disc_drive disc 1k

* the discriminator's input device on out, at its share of the discriminator tail
xload load_drain out load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vload load_drain vdd 0
iload load_tail 0 dc 1.1u
.ends core_bench
