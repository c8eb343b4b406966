# cestot datasheet

This file is written by scripts/datasheet.tcl from the values of `signoff run signoff/cestot.toml`
(build/signoff/cestot/spec/values.csv). Every figure comes from the schematic netlists that xschem
writes, simulated in ngspice 45 with the kit's models. The corners are tt (1.8 V, 27 C), ss (1.7 V,
0 C, resistors and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low). A column
marked temp=70 holds a row that the specification takes at 70 C. The limits are in the
specification and in signoff/cestot.toml, and unmet rows are listed with their reasons in
signoff/pending.

| row | tt | ss | ff | tt temp=70 | ss temp=70 | ff temp=70 | tt, sigma of 30 samples | unit | from |
|---|---|---|---|---|---|---|---|---|---|
| charge_gain | 12.66 | 10.73 | 14.99 |  |  |  |  | mV/ke- | schematic |
| stability | 72.43 | 75.19 | 68.43 |  |  |  |  | deg | schematic |
| enc | 194.5 | 184.7 | 215.4 |  |  |  |  | e- rms | schematic |
| enc_stretch | 194.5 | 184.7 | 215.4 |  |  |  |  | e- rms | schematic |
| baseline_shift |  |  |  | 5.78 | 5.898 | 5.67 |  | mV | schematic |
| tot_inl | 1.643 | 2.339 | 1.057 |  |  |  |  | % FS | schematic |
| tot_25ke | 1.149 | 1.155 | 1.142 |  |  |  |  | us | schematic |
| startup | 7.5 | 10 | 3 |  |  |  |  | us | schematic |
| threshold_spread |  |  |  |  |  |  | 54.59 | e- rms | schematic |
| threshold_spread_untrimmed |  |  |  |  |  |  | 318.9 | e- rms | schematic |
| analog_power | 24.53 |  |  |  |  |  |  | uW | schematic |
| powerdown_current |  |  | 4.583 |  |  |  |  | nA | schematic |
| main_function_tt | 0 |  |  |  |  |  |  |  | schematic |
| main_function | 0 | 0 | 0 |  |  |  |  |  | schematic |
| rest_margin |  |  |  | 5.288 | 6.423 | 4.378 |  | mV | schematic |
| tot_inl_tail_code3 | 1.226 | 2.029 | 0.4656 |  |  |  |  | % FS | schematic |
| tot_25ke_tail_code3 | 0.7859 | 0.7935 | 0.7777 |  |  |  |  | us | schematic |
| startup_tail_code3 | 5 | 7 | 3 |  |  |  |  | us | schematic |
