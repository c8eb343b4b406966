* a capacitor without a value
.subckt csa_core in out vss
Cw0 in out
.ends
