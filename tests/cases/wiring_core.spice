* a small extracted cell for the wiring tests
.subckt other in out
Cw0 in out 9e-15
.ends
.subckt csa_core in out lk vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 in out 1.0e-15
Cw1 out in 0.5e-15
Cw2 in vss 4.0e-15
Cw3 lk vss 2.0e-15
Cw4 IN lk 0.25e-15
.ends
