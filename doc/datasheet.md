# cestot datasheet

This file is written by scripts/datasheet.tcl from the values of `signoff run signoff/cestot.toml`
(build/signoff/cestot/spec/values.csv), simulated in ngspice 45 with the kit's models. The
amplifier core (csa_core) is the netlist extracted from its layout, with its wiring capacitance,
and the other blocks are the schematic netlists that xschem writes. signoff labels a row
schematic in the last column while any block of its bench is still a schematic. The corners are tt (1.8 V, 27 C), ss (1.7 V,
0 C, resistors and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low). A column
marked temp=70 holds a row that the specification takes at 70 C. The limits are in the
specification and in signoff/cestot.toml, and unmet rows are listed with their reasons in
signoff/pending.

| row | tt | ss | ff | tt temp=70 | ss temp=70 | ff temp=70 | tt, sigma of 30 samples | tt temp=0 | ss temp=0 | ff temp=0 | tt sample 1 | tt sample 2 | tt sample 3 | tt sample 4 | tt sample 5 | tt sample 6 | tt sample 7 | tt sample 8 | tt sample 9 | tt sample 10 | ss sample 1 | ss sample 2 | ss sample 3 | ss sample 4 | ss sample 5 | ss sample 6 | ss sample 7 | ss sample 8 | ss sample 9 | ss sample 10 | unit | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| charge_gain | 12.1 | 10.4 | 14.06 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | mV/ke- | schematic |
| stability | 70.37 | 72.57 | 67.98 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | deg | schematic |
| enc | 178.8 | 170.9 | 196.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | e- rms | schematic |
| enc_stretch | 178.8 | 170.9 | 196.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | e- rms | schematic |
| baseline_shift |  |  |  | 5.922 | 6.028 | 5.834 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | mV | schematic |
| tot_inl | 1.973 | 2.84 | 1.276 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | % FS | schematic |
| tot_25ke | 1.087 | 1.089 | 1.086 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | us | schematic |
| startup | 5.5 | 5.5 | 5.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | us | schematic |
| threshold_spread |  |  |  |  |  |  | 62.44 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | e- rms | schematic |
| threshold_spread_untrimmed |  |  |  |  |  |  | 436.8 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | e- rms | schematic |
| analog_power | 24.56 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | uW | schematic |
| powerdown_current |  |  | 4.778 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | nA | schematic |
| main_function_tt | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | schematic |
| main_function | 0 | 0 | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | schematic |
| rest_margin |  |  |  | 10.98 | 12.37 | 9.975 |  | 13.12 | 14.6 | 12.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | mV | schematic |
| noise_firing | 0.05726 | 1.377e-10 | 2777 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1/s | schematic |
| leak_step_firing | 0 | 0 | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | schematic |
| tot_inl_tail_code3 | 1.597 | 2.691 | 0.7595 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | % FS | schematic |
| tot_25ke_tail_code3 | 0.7497 | 0.7547 | 0.746 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | us | schematic |
| startup_margin | 5.5 | 5.5 | 5.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | us | schematic |
| startup_tail_code3 | 5.5 | 5.5 | 5.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | us | schematic |
| injector_charge | 0.05224 | 0.2513 | 0.04857 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | % | schematic |
| injector_capacitance | 7.296 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fF | schematic |
| startup_mismatch |  |  |  |  |  |  |  |  |  |  | 2.09 | 1.16 | 2.83 | 0.0397 | 1.62 | 1.07 | 3.19 | 3.45 | 0.0963 | 0.318 | 2.79 | 0.567 | 2.08 | 1.27 | 1.73 | 1.12 | 2.2 | 1.77 | 0.593 | 1.89 | % | schematic |
