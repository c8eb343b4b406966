## Design

cestot is one photon-energy channel for a wearable active personal dosimeter, built in SKY130
1.8 V devices. It reads a 145 fF hole-collecting silicon pixel, turns the charge of each photon
(4 to 25 ke-, about 14 to 90 keV in silicon) into a time over threshold (ToT) and counts it in one
of 16 energy bins. The wearable powers the channel down between bursts, and the channel is ready
for a settled measurement within 10 us of being enabled.

A hit of charge Q steps the amplifier output down by about Q/Cf. The Krummenacher feedback pair
then returns the output to rest at a constant current set by the pair's tail, about 3.0 nA at the
default 6 nA tail, whatever the height of the step. The trailing edge is therefore a ramp whose
length grows linearly with charge, and the time that the output spends below the threshold is a
ToT that is linear in charge. The sensor leakage of 0 to 1 nA is supplied by a PMOS source T1 whose
gate lk sits on a capacitor. A holder compares the output with vfbk and integrates the difference
onto lk, so the resting output stays within about a millivolt of vfbk at every leakage. While the
discriminator is high, for at most 12 us, the holder's input is switched from the output to vfbk,
so that lk keeps its charge and the discharge of a hit does not depend on its length. After the
park release the hold is armed once the discriminator has stayed low for about 1 us, so that the
holder takes out the release transient first, and until the holder has settled, 5 to 7 us after
the release, the hold timer runs faster, so that a discriminator held high by the release cannot
freeze the loop for long. While parked the amplifier drives in as a follower and the output waits
at vfbk apart from it, so that Cf holds the amplifier's offset and the release leaves the
Krummenacher pair no charge to remove. A two-stage continuous-time discriminator compares the output
with vth, and a 4-bit current DAC trims its offset. The logic counts the discriminator's high time
in cycles of the 100 MHz clock and sorts each count into one of 16 bins by 16 programmable
thresholds.

| block | function |
|---|---|
| csa_core | charge-sensitive amplifier: folded-cascode OTA with an NMOS input pair, Cf of 10.49 fF MIM from in to out, Krummenacher pair, T1 and its capacitor on lk, the holder with its hold timer, biased from the unfiltered Krummenacher diode, and its arming after the park release, park switches and output load; drawn in layout |
| bias_gen | every bias line from iref, power-down, the start-up boost and the filters that follow it, whose bypasses stay closed until about 2 us after the park release, the replica that precharges lk through vpre while park is high, and the Krummenacher tail of 1 nA x (6 + krum), whose diode also biases the hold timer ahead of the filter |
| disc | two-stage continuous-time discriminator with a few mV of hysteresis and an output inverter, disc high while out is below vth |
| trim_dac | 4-bit binary current DAC whose 1, 2, 4 and 8 units are steered between the two branches of the first disc stage |
| injector | test capacitor of 7.32 fF MIM whose bottom plate tp switches from vtp_lo to vtp_hi |
| cestot_logic | synchronisers, wake sequencer, 10-bit ToT counter, 16 thresholds, 16 bins of 16 bits, configuration and readout shift registers |

cestot_afe is the analog channel, the five analog blocks wired together. cestot_channel adds the
logic, with kit buffers between the logic and the analog pins.

## Pins of cestot_channel

| pin | direction | domain | function |
|---|---|---|---|
| in | inout | analog | sensor electrode, hole current in |
| tp | input | analog | test pulse, switches the injector from vtp_lo to vtp_hi on its rising edge |
| vtp_lo | input | analog | low level of the test pulse, 0.3 V |
| vtp_hi | input | analog | high level of the test pulse, 87.5 mV (4 ke-) to 547 mV (25 ke-) above vtp_lo, at most 0.85 V |
| vgnd | input | analog | input reference, 0.90 V |
| vfbk | input | analog | Krummenacher reference, 1.10 V |
| vth | input | analog | discriminator threshold, 16 mV below vfbk |
| iref | input | analog | reference current, 200 nA into the pin, off in power-down |
| clk | input | digital | 100 MHz clock |
| rst_n | input | digital | asynchronous reset, active low |
| enable | input | digital | wakes the channel while high, asynchronous to clk |
| cfg_shift | input | digital | shifts the configuration register by one bit each clock, while enable is low |
| cfg_din | input | digital | configuration data |
| rd_shift | input | digital | shifts the bins out by one bit each clock, while enable is low and no hit is pending |
| rd_dout | output | digital | bin readout data |
| overflow | output | digital | a ToT reached 1023 clocks since the last readout |
| pd | output | digital | power-down state, for the system's reference |
| vdd | supply | | 1.8 V |
| vss | supply | | ground |

## Pins of cestot_afe

The analog channel has the analog pins of cestot_channel and the lines that the logic drives.

| pin | direction | domain | function |
|---|---|---|---|
| in | inout | analog | sensor electrode |
| tp | input | analog | test pulse |
| vtp_lo | input | analog | low level of the test pulse, 0.3 V |
| vtp_hi | input | analog | high level of the test pulse, at most 0.85 V |
| vgnd | input | analog | input reference |
| vfbk | input | analog | Krummenacher reference |
| vth | input | analog | discriminator threshold |
| iref | input | analog | reference current |
| pd | input | digital | power-down, every bias line at its off rail while high |
| boost | input | digital | raises the bias diode currents while the lines settle |
| park | input | digital | closes the park switches: in to the amplifier output as a follower, out to vfbk apart from the amplifier, lk to vpre |
| trim3, trim2, trim1, trim0 | input | digital | trim code, trim3 the msb, code 8 at mid-scale |
| krum1, krum0 | input | digital | Krummenacher tail code |
| disc | output | digital | discriminator output, high while out is below vth |
| vdd | supply | | 1.8 V |
| vss | supply | | ground |

## Configuration register

The configuration register holds @CONFIG_BITS@ bits. cfg_din enters at bit 0, and each clock
with cfg_shift high moves every bit one place up, while the synchronised enable is low. The first
bit shifted in therefore ends in bit @CONFIG_TOP@, and a full load takes @CONFIG_BITS@ clocks.
Reset clears the register. trim and krum follow the register only while enable is low, so no analog
setting moves while the channel runs.

| bits | field | meaning |
|---|---|---|
| 165 - 10 i down to 156 - 10 i | T_i, i = 0 to 15 | threshold of bin i in clocks, msb first, T_0 in bits 165 to 156 and T_15 in bits 15 to 6 |
| 5 to 2 | trim | trim code stored offset by mid-scale: the field f drives trim[3:0] = f xor 1000, so a cleared register drives code 8 |
| 1 to 0 | krum | Krummenacher tail 1 nA x (6 + code), that is 6, 7, 8 or 9 nA, code 0 the default |

A finished ToT of N clocks is counted in the bin of the highest i with N >= T_i. With ascending
thresholds, bin i counts T_i <= N < T_(i+1), bin 15 counts N >= T_15, and a ToT below T_0 is
dropped, which also rejects noise hits. At 100 MHz a 25 ke- hit lasts about 150 clocks at the
default tail, as the tot_25ke row below gives.

## Readout register

The 16 bins form a 256-bit register. Bin i holds bits 255 - 16 i down to 240 - 16 i, msb first.
rd_dout is bit 255, and each clock with rd_shift high moves the register one place towards it and
fills zeros in at bit 0. A full readout of 256 clocks therefore gives bin 0 first and each bin msb
first, and leaves every bin cleared. A shift is taken only while the synchronised enable is low and
no ToT is in progress or waiting to be binned. The first shift taken clears overflow. Each bin
stops at 65535, and reset clears them all.

| bits | field | meaning |
|---|---|---|
| 255 - 16 i down to 240 - 16 i | bin i, i = 0 to 15 | hits counted in bin i, 16-bit, saturating |

## Wake sequence

enable passes a two-flop synchroniser, and the sequencer, the configuration register, the ToT
counter and the readout gate see only its output. The table counts clock edges from the first
edge that samples enable high, which is edge 1. Each time is that many periods of the 100 MHz
clock, the latest that the event can follow enable. Because enable is asynchronous to clk, an
event may come up to one period earlier.

@WAKE_TABLE@

Boost ends before park so that every bias line is at its working current when the park switches
open. The ToT counter takes a rising disc edge only once the channel is armed, while the amplifier
settles from the park release, so a hit before arming is not counted and a pulse already high at
arming is not counted from its middle. On the @SYNC_EDGE@ edge after enable falls the channel
returns to power-down, park closes again, and a ToT in progress is dropped.

## Crossings

The specification's ranges also cross outside the corners of the results below. At those
crossings the ToT INL misses its 3% at ss_hot (ss, 1.7 V, 70 C, passives high) with 3.456% and at
ff_slow_passives (ff, 1.9 V, 70 C, passives high) with 3.572%. The ToT of a 15 ke- hit at 10 us
after a first hit before the arming of the hold misses its 5% at ff_cold (ff, 1.9 V, 0 C, passives
low) with 6.56%, at ss_fast_passives (ss, 1.7 V, 0 C, passives low) with 5.13% and at
ff_slow_passives with 6.83%. These figures come from `signoff sim` of the tot and release_hits
benches with the crossings configuration on the circuits of commit 30eb66f, csa_core extracted,
and both misses stand on the pending list.
