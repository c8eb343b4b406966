Amplifier noise
===============

The noise of the channel is set by the charge-sensitive amplifier. Its output (out) is the
discriminator input, and every noise figure below is the .noise output at out from 10 Hz to 1 GHz,
referred to charge by the peak of a 1 ke- hit in the same deck and corner. All figures are from the
netlists of every analog block as transistors. Each table names its view: the extracted core
with the other blocks from their schematics, or the schematics alone.

The amplifier has two kinds of noise. The series noise of the OTA (input pair, folding sources,
cascodes and mirror) is shaped by the closed-loop rise of the amplifier. The parallel noise is the
shot noise of the currents that meet at in: T4, T1, the sensor leakage and the Krummenacher tail
through the pair. The Krummenacher feedback returns out to its rest with a time constant near
150 ns, so the parallel noise fills the band from about 30 kHz, where the leakage loop cancels it,
to about 2 MHz.

Noise bench
-----------

The ideal leakage source of the sensor model makes no noise in .noise, so the noise bench draws the
leakage from a forward-biased kit diode (sky130_fd_pr__diode_pw2nd_05v5, 1 um2) into in, whose
current carries its full shot noise. At each corner the deck searches the diode bias for 1 nA by
secant steps on the log of the diode current and checks the result. The post script fails when
the current is off by more than 1%. For the case without leakage the diode is reverse-biased by
0.2 V. The bench prints the ENC at 0 and 1 nA and reports the worse as enc_e.

The same deck gives the noise firing rate at rest by Rice's formula, nu0 exp(-m^2 / (2 sigma^2)),
where sigma is the rms noise at out with 1 nA, nu0 = sqrt(integral f^2 S df / integral S df) is
the zero-crossing rate of that spectrum and m is out minus vth at rest with 1 nA, taken from the
operating point of the same deck. disc and the logic filter the noise above a few tens of MHz,
which this estimate ignores, so the rate is an upper bound. ngspice has no transient noise in its
devices, so the rate is an estimate from .noise.

.. list-table:: ENC and noise firing, noise bench of ``signoff run signoff/cestot.toml`` on commit e97930e, extracted core
   :header-rows: 1

   * - Corner
     - ENC 0 nA
     - ENC 1 nA
     - Peak of 1 ke-, 1 nA
     - Noise rms, 1 nA
     - nu0
     - Rest margin, 1 nA
     - Firing rate
   * - tt
     - 140.9 e-
     - 143.2 e-
     - 12.05 mV
     - 1.73 mV
     - 32.4 MHz
     - 16.7 mV
     - 1.4e-13 /s
   * - ss
     - 139.5 e-
     - 141.0 e-
     - 10.37 mV
     - 1.46 mV
     - 27.2 MHz
     - 16.7 mV
     - 1.7e-21 /s
   * - ff
     - 147.4 e-
     - 149.9 e-
     - 13.80 mV
     - 2.07 mV
     - 33.7 MHz
     - 16.8 mV
     - 1.6e-7 /s

The specification's ENC limit of 180 e- rms and the 160 e- aimed at are met at every corner, with
the worst at ff, and the firing rate stays far below 1 per second.

Contributions
-------------

The deck lists each device's share of the output noise power with 1 nA of leakage (the .noise
line with a points-per-summary argument, file devices_1na.txt of the run). The extracted core
renames its devices, so the table comes from the schematic, whose ENC is 143.4 e- at tt and
150.7 e- at ff. The shares are grouped by block. The electron column is each group's own noise
referred to the 1 ke- peak, so the groups add in quadrature.

.. list-table:: Shares of the output noise power with 1 nA, devices_1na.txt of ``signoff sim signoff/cestot.toml noise --schematic`` at tt and ff on commit 05e07d6
   :header-rows: 1

   * - Group
     - tt
     - tt, e-
     - ff
     - ff, e-
   * - OTA input pair (M1, M2)
     - 30.5%
     - 79
     - 31.5%
     - 85
   * - OTA folding sources (M4, M5)
     - 14.5%
     - 55
     - 15.7%
     - 60
   * - OTA cascodes and mirror (M6 to M10, M15)
     - 5.0%
     - 32
     - 5.4%
     - 35
   * - OTA tail (M3)
     - 1.9%
     - 20
     - 1.9%
     - 21
   * - T4 (M12, two units)
     - 16.3%
     - 58
     - 15.6%
     - 60
   * - T3 (M11, two units)
     - 8.0%
     - 41
     - 7.5%
     - 41
   * - Krummenacher tail (M14, eight units)
     - 5.7%
     - 34
     - 5.4%
     - 35
   * - T1 stack (M20 to M35)
     - 4.8%
     - 31
     - 5.1%
     - 34
   * - holder (M60 to M66)
     - 1.9%
     - 20
     - 1.5%
     - 18
   * - bias_gen
     - 1.0%
     - 14
     - 1.0%
     - 15
   * - sensor leakage diode (bench)
     - 7.6%
     - 40
     - 6.7%
     - 39
   * - bench reference resistors (mostly vgnd)
     - 2.4%
     - 22
     - 2.4%
     - 23
   * - disc, trim_dac, injector and the rest of csa_core
     - 0.4%
     - 9
     - 0.3%
     - 8

The input pair's share is nearly all white noise. The filters on the five bias lines into csa_core
took the bias generator from about 11% of the power to 1%, and the Krummenacher pair and T1 now
make a third of it between them.

Variants
--------

The variants below were run in copies of the noise bench at ff on the schematic, each against the
design of its time, with 1 nA of leakage. They set the present design: a 1:1 Krummenacher pair with
T3 draining to vdd, T1 as one stack, no T2, and filtered bias lines.

.. list-table:: ENC at ff in copies of the noise bench, schematic
   :header-rows: 1

   * - Variant
     - ENC
   * - the design before these changes (196.5 e- on the extracted core)
     - 186.3 e-
   * - 1:1 pair with T3 on vdd, T1 one stack, no T2
     - 157.2 e-
   * - the same with ideal RC filters on the five bias lines
     - 152.0 e-
   * - the same with pseudo-resistor filters in bias_gen
     - 152.5 e-
   * - the same with an output load of 7 um in place of 5.9 um
     - 153.9 e-, with the charge gain at ss 2.6% lower
   * - the same with an input pair of W 6 um
     - 157.3 e-
   * - folding sources at L 6 um and the mirror at L 10 um
     - 165.5 e-
   * - a single PMOS input device, W 20 um, L 0.25 um, 6.9 uA, no filters
     - 410.9 e-
   * - the same with ideal filters
     - 148.2 e-, 48% of it from the folding source
   * - the final design with a 40-unit OTA tail (noise bench of ``signoff sim``)
     - 150.7 e-

Krummenacher tail
-----------------

The tail carries 1 nA x (6 + code). At a few nA a single device is in weak inversion whatever its
size, and the kit's model gives it about 1.7 times the shot noise 2qI. A long device in strong
inversion does not help in the band that matters, because its gate capacitance shorts its own channel
above about 100 kHz, and the drain end then makes the noise alone. The tail is therefore a stack
of short units in series, in which the lower units degenerate the drain unit up to about 1 MHz.
The bias diode in bias_gen is twenty such stacks in parallel, so the 20:1 mirror keeps its match
and the gate area on vbn_krum stays small enough for the wake. The variants below were run when
the tail was 12 nA.

.. list-table:: Tail variants at tt, copies of the noise bench before the pair was offset (0 nA), schematic
   :header-rows: 1

   * - Tail (W 0.42 um units unless given)
     - ENC
   * - one device, W 1 um, L 4 um (previous)
     - 194.1 e-
   * - six units of L 1 um in series
     - 180.8 e-
   * - eight units of L 1 um in series (kept)
     - 179.4 e-
   * - eleven units of L 1 um in series
     - 178.0 e-
   * - eight units of L 2 um in series
     - 177.5 e-
   * - L 1 um then four of L 10 um in series
     - 178.2 e-
   * - L 1 um then three of L 20 um in series
     - 180.9 e-

Stacks with much more gate area settle vbn_krum too slowly after power-down (a stack of L 1 um and
two of L 10 um left vbn_krum 32 mV short at the park release), and units of L 20 um have no valid
model at ss. A capacitor on vbn_krum would remove most of the bias_gen share, but it must exceed
about 1 pF to act below 1 MHz, and the 120 nA of the diode cannot charge that within the wake.

Bandwidth
---------

A larger output load C2 slows the rise, which trims the series noise and the noise above 10 MHz
that sets nu0, but it adds ballistic deficit and lowers the gain at ss, whose limit is 10 mV/ke-.
With the stacked tail and the pair before the offset, ENC at tt moved from 193.7 e- (C2 3 um
square) through 186.7, 181.5 and 177.9 to 176.8 e- (C2 4.5, 5.9, 7.5 and 10 um), while the gain at
ss fell from 10.71 (5.9 um) to 10.38 (7.5 um) and 10.09 mV/ke- (9 um). C2 stays 5.9 um square, which
gives 10.86 mV/ke- at ss with the final pair. The input pair sits in weak inversion (gm/Id 23 /V at 3.6 uA), where a
different size only trades its noise density against C_in, and more pair current is not available
within the power limit.

Threshold, baseline and linearity
---------------------------------

vth is a bench reference 16 mV below vfbk. With T4 twice T3 out rested 3.4 mV below vfbk at 0 nA
in the first cut and 1 nA moved it 5.8 mV lower, which left 4 to 6 mV between out and vth at 70 C.
At that margin the noise fires disc thousands of times a second at ff. An offset pair (T3 two
units and T4 five, all W 0.42 um and L 3.4 um) rests with out about 10 mV above vfbk, and the
variants below were tried on it.

A larger offset moves the threshold further from the resting output, and the ToT of a 4 ke- hit
at ss then falls below the straight line through the other charges. The tail-node capacitance of
the larger pair delays the discharge during the rise, which recovers part of that loss. The table
holds the variants tried, with the rest margin at 1 nA and 70 C at ff, the worst corner for the
margin, and the ToT INL at ss, the worst corner for the INL.

.. list-table:: Pair offset variants, copies of the baseline, tot and noise benches with the stacked tail, schematic
   :header-rows: 1

   * - T3 units
     - T4 units
     - Rest margin ff, 70 C
     - ToT INL ss
     - Firing rate ff
   * - 1 of L 3.4 um
     - 2 of L 3.4 um (previous)
     - 4.3 mV
     - 2.35%
     -
   * - 1 of L 3.4 um
     - 3 of L 3.4 um
     - 22.7 mV
     - 4.14%
     -
   * - 1 of L 3.4 um
     - 2 of L 2.75 um
     - 12.1 mV
     - 3.06%
     -
   * - 1 of L 3.4 um
     - 2 of L 2.5 um
     - 15.5 mV
     - 3.59%
     -
   * - 2 of L 3.4 um (kept)
     - 5 of L 3.4 um
     - 14.3 mV
     - 2.52%
     - 93 /s
   * - 2 of L 2.5 um
     - 5 of L 2.5 um
     - 12.8 mV
     - 2.60%
     -
   * - 2 of L 2.5 um
     - 5 of L 2.25 um
     - 16.3 mV
     - 3.15%
     -
   * - 2 of L 3.4 um
     - 5 of L 3.0 um
     - 18.9 mV
     - 3.19%
     - 0.004 /s
   * - 2 of L 3.4 um
     - 5 of L 3.2 um
     - 16.6 mV
     - 2.78%
     - 1.18 /s
   * - 2 of L 3.4 um, C2 6.5 um
     - 5 of L 3.2 um
     - 16.6 mV
     - 2.78%
     - 0.46 /s

The row marked kept was first kept, from the signoff runs of the baseline, tot and noise benches
with the first-cut leakage loop. T4 of L 3.2 um with C2 at 6.5 um square met the firing rate at
every corner, but gave a ToT INL of 3.39% at ss with tail code 3. Once T1 and T2 moved to
moderate inversion with a 0.3 pF Cleak, the kept offset pair gave 3.40% at ss with code 0 and
4.33% with code 3, and a threshold 12.5 mV below vfbk brought those to 2.96% and 3.16% (see Design
failures). The pair was therefore put back to one unit of T3 and two of T4, which kept both INL rows met
while the rest margin and noise firing rows stayed unmet.

The present design removes the conflict. The holder integrates out against vfbk, so out rests
within about a millivolt of vfbk at 0 and 1 nA and at every corner, and vth lies the full 16 mV
below the rest. The 1:1 pair, T3 draining to vdd, takes the tail's share that T3 carries at rest
as the discharge, and the hold keeps lk still during a hit, so the ToT no longer drifts with its
length. The ENC table above gives the rest margin and the firing rate.

Leakage steps
-------------

The leak_step bench starts from the operating point with the channel awake, ramps the leakage from
0 to 1 nA in 10 us, holds it for 30 us, ramps it back in 10 us and holds 0 nA for 30 us. The
leakage loop follows, and out stays above vth through both ramps. The bench prints the number of
disc pulses and the least margin of out over vth.

.. list-table:: Leakage ramps, leak_step bench of ``signoff run signoff/cestot.toml`` on commit 528d305, extracted core
   :header-rows: 1

   * - Corner
     - disc pulses
     - Least margin of out over vth
   * - tt
     - 0
     - 11.3 mV
   * - ss
     - 0
     - 12.3 mV
   * - ff
     - 0
     - 9.7 mV

The least margin falls below the static margin at 1 nA because lk lags the rising leakage by a few
microseconds, during which out sags further. At ff the dip still leaves 4.5 times the rms noise.
