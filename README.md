# cestot

cestot is a photon-energy channel for a wearable active personal dosimeter, built in SKY130 1.8 V
devices. It reads a 145 fF hole-collecting silicon pixel, turns each photon's charge (4 to 25 ke-)
into a time over threshold (ToT) and counts it in one of 16 energy bins. The channel is powered down
between bursts and is ready for a settled measurement within 10 us of being enabled. Its wake-up
parks the amplifier at its operating point and precharges the leakage-compensation capacitor from a
scaled replica while the bias lines settle under a timed boost.

```
 sensor            csa_core                           disc                 cestot_logic
 145 fF || leak ─in─┬─[folded-cascode OTA]──out──────[stage 1][stage 2]──disc──> ToT counter
 hit                │ Cf 11.11 fF in→out               ^ vth   ^ trim_dac        16 thresholds
 injector 7.32 fF ──┤ Krummenacher pair, Cleak 2 pF              4 bit            16 x 16-bit bins
                    └ park switches (in, out, lk)                                 wake sequencer
 bias_gen: iref pd boost park krum[1:0] ──> bias lines, vpre (replica precharge of Cleak)
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| in | inout | analog | sensor electrode, hole current in |
| vgnd | input | analog | input reference, 0.90 V |
| vfbk | input | analog | Krummenacher reference and resting output, 1.10 V |
| vth | input | analog | discriminator threshold, 16 mV below the resting output |
| iref | input | analog | reference current, 200 nA into the pin, off in power-down |
| tp, vtp_lo, vtp_hi | input | analog | test pulse and its two levels |
| clk | input | digital | 100 MHz clock |
| rst_n | input | digital | asynchronous reset, active low |
| enable | input | digital | wakes the channel when high |
| cfg_shift, cfg_din | input | digital | 166-bit configuration shift, accepted while enable is low |
| rd_shift | input | digital | bin readout shift, accepted while enable is low and no hit is pending |
| rd_dout | output | digital | bin readout data |
| overflow | output | digital | a ToT reached 1023 clocks since the last readout |
| pd | output | digital | power-down state, for the system's reference |
| vdd, vss | supply | | 1.8 V |

## Results

RESULTS_TABLE

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator,
Icarus Verilog, Yosys, Tcl 8.6 with tcllib, and `signoff`, the sign-off command that judges the
benches against the specification. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failing item on the list in signoff/pending, with its
reason.

| command | what it does |
|---|---|
| `make` | builds the netlists and the logic, then runs the whole channel at typical: configure, wake, six hits, bins read out |
| `make test` | builds everything from source, runs the script and logic tests, and `signoff run` on each configuration in signoff/ |
| `make gain CORNER=ss` | one bench at one corner (gain, stability, noise, baseline, tot, startup, trim, power, channel) |
| `make corners` | every bench at tt, ss and ff |

The design is documented in doc/: the datasheet, the design review and the failures met.
