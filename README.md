# cestot

cestot is a photon-energy channel for a wearable active personal dosimeter, built in SKY130 1.8 V
devices. It reads a 145 fF hole-collecting silicon pixel, turns each photon's charge (4 to 25 ke-)
into a time over threshold (ToT) and counts it in one of 16 energy bins. The channel is powered down
between bursts and is ready for a settled measurement within 10 us of being enabled. Its wake-up
parks the amplifier as a follower on its input, with the output at its resting level, and
precharges the leakage-compensation capacitor from a scaled replica while the bias lines settle
under a timed boost. A holder keeps the resting output at
vfbk against the sensor's leakage and freezes its loop while a hit is over threshold.

```
 sensor            csa_core                           disc                 cestot_logic
 145 fF || leak ─in─┬─[folded-cascode OTA]──out──────[stage 1][stage 2]──disc──> ToT counter
 hit                │ Cf 10.49 fF in→out               ^ vth   ^ trim_dac        16 thresholds
 injector 7.32 fF ──┤ Krummenacher pair, T1 on lk, Cleak        4 bit            16 x 16-bit bins
                    ├ holder: out against vfbk into lk, held while disc is high   wake sequencer
                    └ park: in follows the OTA, out to vfbk, lk to vpre
 bias_gen: iref pd boost park krum[1:0] ──> bias lines, vpre (replica precharge of Cleak)
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| in | inout | analog | sensor electrode, hole current in |
| vgnd | input | analog | input reference, 0.90 V |
| vfbk | input | analog | Krummenacher and holder reference, 1.10 V, where the holder keeps the resting output |
| vth | input | analog | discriminator threshold, 16 mV below vfbk |
| iref | input | analog | reference current, 200 nA into the pin, off in power-down |
| tp | input | analog | test pulse, switches the injector from vtp_lo to vtp_hi on its rising edge |
| vtp_lo | input | analog | low level of the test pulse, 0.3 V |
| vtp_hi | input | analog | high level of the test pulse, 87.5 mV (4 ke-) to 547 mV (25 ke-) above vtp_lo, at most 0.85 V |
| clk | input | digital | 100 MHz clock |
| rst_n | input | digital | asynchronous reset, active low |
| enable | input | digital | wakes the channel when high |
| cfg_shift, cfg_din | input | digital | 166-bit configuration shift, accepted while enable is low |
| rd_shift | input | digital | bin readout shift, accepted while enable is low and no hit is pending |
| rd_dout | output | digital | bin readout data |
| overflow | output | digital | a ToT reached 1023 clocks since the last readout |
| pd | output | digital | power-down state, for the system's reference |
| vdd, vss | supply | | 1.8 V |

## Registers

The configuration register holds 166 bits and shifts in at cfg_din on each clock with cfg_shift
high, only while enable is low. Reset clears it. The thresholds are ToT counts of the 100 MHz clock
and must ascend: bin i counts T_i <= ToT < T_(i+1), bin 15 counts ToT >= T_15, and a ToT below T_0
is dropped.

| order shifted in | field | bits | meaning |
|---|---|---|---|
| first | T_0 to T_15 | 16 x 10, each msb first | bin thresholds |
| then | trim | 4, msb first | threshold trim, stored offset so that a cleared field drives code 8 (mid-scale) |
| last | krum | 2, msb first | Krummenacher tail, 1 nA x (6 + code), code 0 the default 6 nA |

The bins are read out at rd_dout, bin 0 first and each bin msb first, one bit for each clock with
rd_shift high. rd_dout holds the bit that the next shift moves out. Zeros shift in, so a full readout
of 256 clocks clears the bins, and the first shift clears overflow.

enable may change at any time against the clock. It passes a two-flop synchroniser, and the wake
sequence, the configuration register, the ToT counter and the readout gate see only its output. The
wake sequence starts when enable rises: pd falls on the third clock, boost stays high for 150 clocks
from then and park for 200, and disc is ignored until 400 clocks after park falls, while the
amplifier settles from the park release. Two clocks after enable falls the channel returns to
power-down, and a ToT in progress is dropped.

## Results

<!-- results from scripts/datasheet.tcl -->
The figures below are the worst of each specification row in `signoff run signoff/cestot.toml` on
commit e97930e (working tree clean), simulated in ngspice with the kit's models. The source names
the view that the row's bench simulates, and the extracted core is csa_core extracted from its
layout beside the schematics of the other blocks. Rows that are unmet or not run stand on the
pending list with their reasons. The cestot datasheet gives every corner, the project's own rows,
those reasons and the plots.

| row | limit | worst | where | status | source |
|---|---|---|---|---|---|
| charge_gain | 10 to 16 mV/ke- | 10.59 | ss | met | extracted core |
| stability | at least 60 deg | 76.44 | ff | met | extracted core |
| enc | at most 180 e- rms | 149.9 | ff | met | extracted core |
| enc_stretch | at most 120 e- rms, stretch | 149.9 | ff | missed, stretch | extracted core |
| baseline_shift | at most 10 mV | 0.4471 | ss 70 C | met | extracted core |
| tot_inl | at most 3 % FS | 2.579 | ss | met | extracted core |
| tot_25ke | 0.6 to 2 us | 1.541 | ss | met | extracted core |
| startup | at most 10 us | 7 | ss | met | extracted core |
| threshold_spread | at most 150 e- rms | 66.6 | tt, sigma of 30 | met | extracted core |
| threshold_spread_untrimmed | no limit, stretch | 605.1 | tt, sigma of 30 | reported | extracted core |
| analog_power | at most 25 uW | 24.55 | tt | met | extracted core |
| powerdown_current | at most 50 nA, stretch | 5.13 | ff | met | extracted core |
| main_function_tt | at most 0 | 0 | tt | met | extracted core |
| main_function | at most 0 | 0 | tt | met | extracted core |
| model_agreement | at most 5 % | 3.98 | tt | met | model |
| bin_bench | at most 0 | 0 | tt | met | logic |
| reset_test | at most 0 | 0 | tt | met | logic |
| flow_violations | at most 0 | 0 | tt | met | logic |
| flow_setup_slack | at least 0 ns | 1.091 | tt | met | logic |
| flow_hold_slack | at least 0 ns | 0.1058 | tt | met | logic |

![ToT against charge at tt, ss and ff](doc/tot_curve.png)

ToT against charge at tt, ss and ff, from the tot bench of `signoff run signoff/cestot.toml` on
commit e97930e, with csa_core extracted from its layout and the other blocks from their schematics.

![Amplifier output and disc for a 15 ke- hit](doc/channel_hit.png)

Amplifier output and disc for the 15 ke- hit of the channel bench at tt, from
`signoff run signoff/cestot.toml` on commit e97930e, with csa_core extracted from its layout and the
other blocks from their schematics.
<!-- end of results -->

The ToT INL is the largest distance from the least-squares line through the ToT points, in % of the
ToT at 25 ke-, taken on hits 0.75 ke- apart from 4 to 25 ke- at 0 and 1 nA, the worse of the two.
It misses its 3% at two crossings, with 3.456% at ss_hot and 3.572% at ff_slow_passives, and
stands on the pending list for them. A low-vt Krummenacher pair met it there but left a hit after
an unheld first hit up to 11.8% short at tt, and the start-up row was weighed the heavier. The
crossings document gives these runs, and the failures document the weighing.

## Wake-up

While park is high the amplifier drives in as a follower through M53 and M54, and out waits at
vfbk, parted from the amplifier output by M96 and M97. Cf thus holds the amplifier's own offset
when park falls, and the release leaves the Krummenacher pair no charge to remove. M98 adds the
1.3 pF of M99 to the amplifier output while it is a follower, which it needs to be stable. In
bias_gen the bypasses of the bias filters stay closed until about 2 us after the release, by which
time the bias diodes have settled from it, and the two that set the tails carry half-size dummies.

## Hits during the wake-up

After the park release the hold stays off until disc has stayed low for about 1 us, so that the
holder first takes out the release transient, and a hit after that is held whole. Until the holder
has settled, 5 to 7 us after the release, the hold timer runs faster, so that a disc held high by
the release transient cannot freeze lk for long. The timer's units and the short path's source take
their gates from vbn_timer, the Krummenacher diode ahead of its filter in bias_gen, because their
channel charge moves with each kick of the timer and would shift the filtered vbn_krum, and with it
the Krummenacher tail, for tens of microseconds.

The early_hits bench, bench/early_hits.tcl, wakes the whole channel with its logic from power-down,
with 1 nA of leakage and every threshold at 0, so that each finished ToT lands in bin 15. Each of
four runs feeds a first hit of 4 or 15 ke- at 5.5 or 7 us after enable and a 15 ke- hit at 10 us.
The 5.5 us hit comes before arming, so only the 10 us hit may be counted after it. The bench reads
the bins out after enable falls and compares the ToT of the 10 us hit at disc with that of a
15 ke- hit on the analog channel awake from its operating point.

| figure | meaning |
|---|---|
| count_errors | counts missing or extra against the hits after arming, over the four runs |
| tot_error_pct | largest distance of the 10 us hit's ToT from the settled ToT, in % |
| settled_tot_us | ToT of the settled 15 ke- hit |

The early_hit_counts and early_hit_tot rows hold them at every corner. In `signoff run
signoff/cestot.toml` on commit e97930e, with the amplifier core extracted, no count was missing or
extra, and the 10 us hit lay 1.92%, 2.84% and 1.45% from its settled ToT at tt, ss and ff.

With the argument opening, the same script is the bypass_hits bench. A first run of the channel
without hits finds when the bias bypasses open and when the hold is armed. Each of four runs then
feeds a first hit of 15 or 25 ke- whose hold spans the opening, one about 0.6 us and one 0.15 us
before it but neither before the arming, and then the 15 ke- hit at 10 us. Where the hold is armed
only after the opening, as at ff, the first hits come 0.05 and 0.5 us after the arming. The
bypass_hit_counts and bypass_hit_tot rows hold its count_errors and tot_error_pct at every corner.
In the same run the bypasses opened 4.16, 4.46 and 3.95 us after enable at tt, ss and ff, and the
hold was armed 3.48, 4.07 and 4.68 us after enable. No count was missing or extra, and the 10 us
hit lay 0.81%, 2.40% and 0.83% from its settled ToT.

With the argument release, the same script is the release_hits bench. Each run feeds a first hit of
15 or 25 ke- after the park release and before the arming of the hold, at 2.5, 3.3, 3.5 and 4.0 us
after enable at tt, 2.3, 2.5 and 3.0 us at ss and 3.0, 4.0 and 4.5 us at ff, where the hold is
armed latest, and then the 15 ke- hit at 10 us. At the crossings it takes 2.5 us at ss_hot, 4.0 us
at ff_cold and ff_low_supply and the delays of its process at the other two. The
release_hit_counts and release_hit_tot rows hold its count_errors and tot_error_pct at every
corner, and release_hit_tot_typical holds tot_error_pct at tt alone. Such a first hit is not held,
and the holder winds lk up over its ToT. In the same run the 10 us hit lay 3.04%, 8.29% and
14.62% from its settled ToT at tt, ss and ff with no count missing or extra, so
release_hit_tot_typical is met and release_hit_tot stands on the pending list. At the crossings it
misses at ff_cold, ss_fast_passives and ff_slow_passives, as the crossings document gives. The
failures document gives the attempts on it.

## Model

model/cestot_afe.va is a Verilog-A model of the amplifier and the discriminator, compiled by
OpenVAF, whose equations are in the model document. The model bench, bench/model.tcl, fits its
parameters at each corner to the transistors of the same corner in the same run: the rest level
and its shift over 1 nA, the return after a 0.2 nA step of leakage, isolated hits of 4 and 25 ke-
on the whole analog channel, and the discriminator's trip points on a slow ramp. It then compares
the model with the transistors on a 15 ke- hit that the fit does not use. The model's pair follows
the output through a lag of 110 ns, which the fit does not set. The figures of each corner are in
the results above and in the datasheet.

tests/faults/tail_base_units.patch draws the main leg of the Krummenacher tail in bias_gen as a
copy of the krum0 step, one unit in place of five, which leaves the tail at a third of its current.
The fault check of `signoff run signoff/cestot.toml` runs the model bench on a copy with the patch,
where the model_tot_25ke row must fail.

## Bin bench

The bin bench, bench/bins.tcl, checks every count of the logic against hits of known ToT. It runs
the Verilog-A model of the amplifier and discriminator at its default parameters, the plan's typical
values, with the Verilated logic in ngspice through d_cosim. disc reaches the synchroniser through a
kit buffer (sky130_fd_sc_hd__buf_1), as in the channel bench. The bench loads the thresholds
T_i = 30 + 6i clocks, wakes the channel and feeds 18 hits.

| hits | ToT in clocks | fate |
|---|---|---|
| one clock below, on and one above T_0, T_3, T_7, T_11 and T_15 | 29 to 121 | binned, except 29 (below T_0) |
| one short hit | 24 | dropped below T_0 |
| one hit of about 230 ke- | 1080 | saturates at 1023 in bin 15 and sets overflow |
| one hit during which enable falls, 40 clocks after its start | 80 | cut, not binned |

Runs of the model alone first move each hit's time and charge until its disc pulse rises and falls
mid-way between two clock rises. The co-simulation then dumps the logic's digital inputs and outputs
as they change. Each hit's expected count is the number of clock rises inside its disc pulse at the
logic's input, up to 1023, and its expected bin follows from the thresholds. A disc edge within 2 ns
of a clock rise, or an enable edge within 10 clocks of a disc edge, fails the bench, because its
count could go either way. The bins are read out after the last hit, bin 0 first.

| figure | meaning |
|---|---|
| failures | bins whose read count differs from the expected one, plus one for each wrong overflow level (low before the saturating hit, high before the readout, low after its first shift) |
| hits_fed | disc pulses fed |
| hits_binned | hits that must land in a bin |
| hits_dropped | hits below T_0 |
| hits_saturated | hits that reach 1023 clocks |
| hits_cut | hits that enable cut |

The bench runs once, at tt, as the bin_bench row asks. In `signoff run signoff/cestot.toml` on
commit e97930e it read every bin as expected (failures 0, with 15 hits binned, 2 dropped, 1
saturated and 1 cut). Its closest disc edge lay 3.18 ns from a clock rise at the logic's input.
tests/faults/bin_edge.patch plants a bin select that compares by > in place of >=, so that a count
equal to T_i lands in bin i-1. The fault check of the same run read 9 failing bins with it.

## Layout of the amplifier core

The amplifier core csa_core is drawn by layout/csa_core.tcl, a Magic script that places the kit's
device generators and draws its own wiring. Each device group is a row of fingers in a cell of its
own, inside a guard ring that taps its well or the substrate. The groups sit in tiers north and
south of a routing channel that holds one m2 track for each net, and vdd and vss take further tracks
that shield the folding nodes, the park lines and lk. Each net leaves its group on an m2 bar beside
the ring and drops to its track on m3, and the drops of in, fold_in, fold_ref and lk keep two pitches
from those of other nets. Each net is labelled on its track at the west edge of the channel. Every
bench of the channel simulates the extracted core.

| group | devices | drawn as |
|---|---|---|
| input pair | XM1, XM2 | 4 fingers each of W 2.5 L 0.25, common centroid, a shorted dummy at each end |
| tail | XM3 | 40 fingers of W 0.5 L 3 in two rows |
| folding sources | XM4, XM5 | 24 fingers each of W 0.5 L 3 in two rows, drains in abba order |
| cascodes | XM6, XM7, XM8, XM15 | one device each, W 4 L 0.5 |
| mirror | XM9, XM10 | two fingers of W 0.42 L 5 on one diffusion |
| Krummenacher pair | XM11[1:0], XM12[1:0] | four islands of W 0.42 L 3.4 in the order T3 T4 T4 T3 with drains facing outward, a shorted dummy at each end |
| Krummenacher tail | XM14_0 to XM14_7 | 8 fingers of W 0.42 L 1 on one diffusion, inner nodes uncontacted |
| T1 | XM20 to XM35 | 16 fingers of W 0.42 L 2 on one diffusion from vdd to in, inner nodes uncontacted |
| lk capacitor | XM50 | one finger of W 10 L 1.8 |
| holder | XM60 to XM66 | tail W 0.42 L 8, pair W 1 L 2, PMOS load W 0.42 L 2, and the two input switches, one group each |
| hold timer and settle node | XM67 to XM80, XM89, XM90, XM95, XC3 | the timer's two W 0.42 L 16 units on vbn_timer, its two clears, the short path's switch and W 0.42 L 8 source, the settle node and its inverter, the NAND and the hold inverter, one group each, and a 5.4 um MIM |
| arming | XM81 to XM88, XM91 to XM94 | the arm charge's two W 0.42 L 12 units on vbp_src, the arm node's capacitor, resets and inverter, and the inverters that give disc_n and disc_late, one group each |
| park switches | XM51 to XM59, XM96 to XM98 | one device each |
| follower load | XM99 | one finger of W 12 L 12 |
| Cf and load | XC1, XC2 | MIM, W = L = 2.14 um and 5.9 um |

The unit size and count of each group are set on the lines just above the call that draws it, so a
new size is a few edited lines and a rerun of `make layout`. The groups on in sit south of the
channel and those on out north, and the in and out tracks take the two edges of the channel, so that
the wiring adds little to Cf. The amplifier output ota_out crosses the channel to the follower
switches beside the in groups, and their wiring adds 0.67 fF from in to ota_out, which Cf's
plate of 2.14 um makes up. vbp_src runs on a track of its own beside the tail's track, out to the
arm charge at the east end. vbn_timer has a track of its own beside the timer's.

`make layout` writes build/layout/csa_core.gds in about 2 s. `signoff extract
signoff/csa_core.toml csa_core` writes the extracted netlist in about 2 s, and `signoff run
signoff/csa_core.toml` runs DRC, LVS, the extraction, the gain bench at the three corners and the
planted layout fault. The figures below come from `signoff run signoff/csa_core.toml` on commit
e97930e: the area from its report, in_wiring and in_out_coupling from its wiring bench, and the
rest read from the extracted netlist of that bench.

| figure | value |
|---|---|
| area | 24,318 um2 (360.7 um by 67.4 um) |
| wiring capacitance, Magic, capacitance only | 838 fF |
| in, all its wiring (in_wiring, at most 13 fF) | 12.40 fF |
| in to out (in_out_coupling, at most 0.8 fF) | 0.67 fF, nearly all between the plates of the kit's MIM cell |
| vbp_src and vbn_tail | 103.6 fF and 40.3 fF |
| in to park and to park_n | 0.03 fF each |
| lk to vpre, park and park_n | 0.62 fF, 0.57 fF and 0.80 fF |
| krum_tail to park and park_n | none extracted |
| timer to vbn_timer, on neighbouring tracks | 1.32 fF |

The channel's figures with the extracted core are in the results above.

![The drawn amplifier core from make layout-picture, north up, the routing channel across the middle](doc/csa_core_layout.png)

## Logic benches

The reset test builds the logic in Icarus Verilog with the test bench tests/logic/reset_tb.sv. It
holds rst_n low for four clocks from power-up and high for 64 more, with every other input low, and
reads each output bit at every rising clock edge after the first one of reset. The bench prints
unknown_outputs, the number of output bits that were X or Z at any of those edges. It fails without
a figure when the simulation stops before its end, or when the bits that the test bench reads do not
add up to the outputs declared in the module's header. The script tests run it on a copy of the
logic whose overflow register has no reset, which must leave one bit unknown.

The flow bench runs the stock OpenROAD flow scripts on sky130hd, from synthesis of rtl/cestot_logic.sv
with the Slang front end to the final report, in a folder of its own under the bench's run folder.
flow/config.mk holds the design's settings and flow/constraint.sdc its constraints: the 100 MHz clock
with 0.1 ns of uncertainty, a 5% derate early and late, and the port delays below. The slow corner is
ss at 1.60 V and -40 C and the fast one ff at 1.95 V and -40 C, both beyond the channel's 1.7 to
1.9 V and 0 to 70 C, since the kit has no library at 1.7 V and 0 C. Below 1.7 V the cells are
slower cold than hot. At the end of the flow, flow/corner_slack.tcl writes the worst setup and hold
slack of each corner. The bench prints route_violations, the detailed-route violations plus the nets
with antenna violations from the flow's route metrics, and setup_slack_ns and hold_slack_ns, each the
worse of the two corners, which must agree with the flow's own final metrics. A missing or unreadable
report fails the bench. The flow takes NUM_CORES from the environment, and at most four cores
without it.

| pins | delay outside the block | reason |
|---|---|---|
| rst_n, cfg_shift, cfg_din, rd_shift | 1 to 4 ns in | launched by the host's flops on the same clock |
| rd_dout, overflow | 0 to 4 ns out | sampled by the host's flops on the same clock |
| enable, disc | 0 to 5 ns in, no hold check | asynchronous, each into a two-flop synchroniser |
| pd, boost, park, trim, krum | 0 to 5 ns out | bias and switch settings of the analog blocks, which sample nothing |

The figures below come from `signoff sim signoff/cestot.toml reset --corner tt` and `signoff sim
signoff/cestot.toml flow --corner tt` on commit 7e69322. The flow's slack is from its own extraction
of the routed block. The flow took 358 s on four cores, 606 s on two and 855 s on one, 14 to 16
processor-minutes each time, and its figures did not move with the number of cores. The same routed
block, timed afterwards with the kit's other libraries between 1.60 and 1.95 V, has its least setup
slack at the flow's slow corner and its least hold slack at the fast one.

| figure | limit | result |
|---|---|---|
| output bits unknown after the first clock of reset | 0 | 0 of 11 |
| detailed-route and antenna violations | 0 | 0 |
| setup slack, worse of slow and fast | at least 0 | 0.974 ns, slow (3.902 ns fast) |
| hold slack, worse of slow and fast | at least 0 | 0.092 ns, fast (0.295 ns slow) |

The flow brought one change to the logic. The bin that the 16 threshold comparators select is
registered one-hot on every clock, so that the comparators and the 16-bit bin increment take a
cycle each and each select line drives a single word. The count stops one clock before it is
binned, so the ports see no change. The platform's adder map is switched off, because it built the
bin increment as a ripple of half adders.

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, GNU patch, Tcl 8.6
with tcllib, gnuplot for the plots, and `signoff`, the sign-off command that judges the benches against the specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failing item on the pending list, with its reason.

| command | what it does |
|---|---|
| `make` | builds the netlists and the logic, then runs the whole channel at typical: configure, wake, six hits, bins read out |
| `make test` | builds everything from source, runs the script and logic tests, and `signoff run` on each configuration in signoff/ |
| `make layout` | draws the amplifier core into build/layout/csa_core.gds |
| `make gain CORNER=ss` | one bench at one corner (gain, stability, noise, baseline, tot, startup, startup_mismatch, early_hits, bypass_hits, release_hits, trim, model, power, injector, leak_step, channel) |
| `make bins`, `make reset`, `make flow` | the logic benches, once each |
| `make corners` | every bench but the logic benches at tt, ss and ff |
| `make model-curve` | the model's ToT curve in 0.5 ke- steps at tt, ss and ff, from parameters that the model bench fits at each corner |
| `make pileup` | two hits 0.5 to 20 us apart on the model at tt, ToT error of the second hit |
| `make startup-curve` | every hit time of the start-up grid at typical, about 6 core-minutes, kept as a table in doc/ |
| `make plots RUN=folder` | the datasheet's plots from a whole signoff run (default build/signoff/cestot) |
| `make datasheet RUN=folder` | the datasheet and the results above from the same run; COMMIT names the run's commit where the folder is a copy |
| `make crossings` | the shortest bench of each block and the release_hits bench at the five crossings outside CI, logged in build/crossings/ |

The design is documented in doc/: the datasheet, the design review and the failures met.
