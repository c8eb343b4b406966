Amplifier noise
===============

The noise of the channel is set by the charge-sensitive amplifier. Its output (out) is the
discriminator input, and every noise figure below is the .noise output at out from 10 Hz to 1 GHz,
referred to charge by the peak of a 1 ke- hit in the same deck and corner. All figures are from the
schematic netlists that xschem writes, with every analog block as transistors.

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

.. list-table:: ENC and noise firing, noise bench of ``signoff run signoff/cestot.toml`` on commit ff93066, extracted core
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
     - 171.9 e-
     - 178.8 e-
     - 11.05 mV
     - 1.98 mV
     - 17.5 MHz
     - 12.4 mV
     - 0.057 /s
   * - ss
     - 164.8 e-
     - 170.9 e-
     - 9.62 mV
     - 1.64 mV
     - 18.1 MHz
     - 14.6 mV
     - 1.4e-10 /s
   * - ff
     - 185.1 e-
     - 196.5 e-
     - 12.19 mV
     - 2.40 mV
     - 16.1 MHz
     - 10.0 mV
     - 2777 /s

The specification's ENC limit of 180 e- rms is met at tt and ss and missed at ff at 70 C, where the
noise firing rate also exceeds its limit of 1 per second.

Contributions
-------------

The deck lists each device's share of the output noise power with 1 nA of leakage (the .noise
line with a points-per-summary argument, file devices_1na.txt of the run). The table below was taken
before the pair went back to one unit of T3 and two of T4 and before T1 and T2 moved to moderate
inversion, so its T1, T3 and T4 rows are higher than in the final design. The shares below are
grouped by block. The electron column is each group's own noise referred to the 1 ke- peak, so the
groups add in quadrature.

.. list-table:: Shares of the output noise power with 1 nA, devices_1na.txt of ``signoff sim signoff/cestot.toml noise`` at tt and ff on the schematic with the offset pair (T3 two units, T4 five) and the first-cut leakage loop
   :header-rows: 1

   * - Group
     - tt
     - tt, e-
     - ff
     - ff, e-
   * - OTA input pair (M1, M2)
     - 23.3%
     - 90
     - 23.1%
     - 98
   * - OTA folding sources (M4, M5)
     - 9.6%
     - 58
     - 9.9%
     - 64
   * - OTA cascodes and mirror (M6 to M10, M15)
     - 3.3%
     - 34
     - 3.6%
     - 38
   * - OTA tail (M3)
     - 1.2%
     - 20
     - 1.1%
     - 21
   * - T4 (M12, five units)
     - 18.2%
     - 80
     - 17.9%
     - 86
   * - T3 (M11, two units)
     - 7.7%
     - 52
     - 7.3%
     - 55
   * - Krummenacher tail (M14, eight units)
     - 9.5%
     - 58
     - 9.1%
     - 61
   * - T1 stack (M40 to M47)
     - 15.1%
     - 73
     - 16.3%
     - 82
   * - T2 stack (M20 to M35)
     - 0.1%
     - 5
     - 0.1%
     - 5
   * - bias_gen, I_K diode (M32)
     - 0.7%
     - 16
     - 0.7%
     - 17
   * - bias_gen, the rest (mostly the pbias and nref mirrors)
     - 6.5%
     - 47
     - 6.5%
     - 52
   * - sensor leakage diode (bench)
     - 2.8%
     - 31
     - 2.5%
     - 32
   * - bench reference resistors (mostly vgnd)
     - 1.9%
     - 26
     - 1.9%
     - 28
   * - disc, trim_dac, injector
     - 0.2%
     - 8
     - 0.2%
     - 8

Krummenacher tail
-----------------

The tail carries 2 nA x (6 + code). At 12 nA a single device is in weak inversion whatever its
size, and the kit's model gives it about 1.7 times the shot noise 2qI. A long device in strong
inversion does not help in the band that matters, because its gate capacitance shorts its own channel
above about 100 kHz, and the drain end then makes the noise alone. The tail is therefore a stack
of short units in series, in which the lower units degenerate the drain unit up to about 1 MHz.
The bias diode in bias_gen is ten such stacks in parallel, so the 10:1 mirror keeps its match
(12.07 nA at tt, 11.95 nA at ss and 12.19 nA at ff for code 0) and the gate area on vbn_krum stays
near that of the single-device mirror, which keeps the wake unchanged.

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
failures). The pair is therefore back to one unit of T3 and two of T4, which keeps both INL rows
met, and the rest margin and noise firing rows stand on the pending list. A lower threshold would
need a quieter amplifier, and a higher one a faster discriminator at 4 ke-, whose walk of about
20 ns between 4 and 25 ke- is most of the INL.

Leakage steps
-------------

The leak_step bench starts from the operating point with the channel awake, ramps the leakage from
0 to 1 nA in 10 us, holds it for 30 us, ramps it back in 10 us and holds 0 nA for 30 us. The
leakage loop follows, and out stays above vth through both ramps. The bench prints the number of
disc pulses and the least margin of out over vth.

.. list-table:: Leakage ramps, leak_step bench of ``signoff run signoff/cestot.toml`` on commit ff93066, extracted core
   :header-rows: 1

   * - Corner
     - disc pulses
     - Least margin of out over vth
   * - tt
     - 0
     - 9.3 mV
   * - ss
     - 0
     - 11.9 mV
   * - ff
     - 0
     - 6.4 mV

The least margin falls below the static margin at 1 nA because lk lags the rising leakage by a few
microseconds, during which out sags further. At ff the dip leaves 2.7 times the rms noise for a few
microseconds, so a ramp this fast can fire disc on noise there, which the noiseless transient
cannot show.
