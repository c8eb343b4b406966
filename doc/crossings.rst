Crossings
=========

The corners of the sign-off run are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors
high) and ff (1.9 V, 70 C, resistors and capacitors low). The specification's ranges also allow
five crossings, which bench/crossings.toml adds to the channel's configuration from the locked
corner file. `make crossings` runs each block's shortest bench and the release_hits bench once at
each crossing, outside CI, and leaves its log in build/crossings/. The release_hits bench takes its
first hits at 2.5 us after enable at ss_hot and at 4.0 us at ff_cold and ff_low_supply, and at the
delays of its process at the other two.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_supply
     - ff
     - 1.7 V
     - 70 C
     - low
   * - ss_hot
     - ss
     - 1.7 V
     - 70 C
     - high
   * - ss_fast_passives
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_slow_passives
     - ff
     - 1.9 V
     - 70 C
     - high
   * - ff_cold
     - ff
     - 1.9 V
     - 0 C
     - low

The blocks are covered by these benches: csa_core by gain, bias_gen by power and by the start-up
from power-down (startup), disc with trim_dac by tot, the injector by its own bench, and the whole
channel with its logic by release_hits. Rows that the specification holds at typical alone (analog
power, the injector's capacitance) are printed at the crossings as figures, and their limits do not
apply there.

Present core
------------

The figures below come from ``signoff sim`` with the amplifier core extracted, on the circuits of
commit 30eb66f, whose Krummenacher pair is nfet_01v8 of W 0.42 um and L 3.4 um. Each run used a
copy of bench/crossings.toml under another name, one for each crossing, so that they could run side
by side. The tot bench takes its hits 0.75 ke- apart.

.. list-table:: Crossings on the present design, amplifier core extracted
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - ff_low_supply
     - ss_hot
     - ss_fast_passives
     - ff_slow_passives
     - ff_cold
   * - tot
     - ToT INL, worse of 0 and 1 nA
     - %
     - 1.085
     - 3.456
     - 0.6755
     - 3.572
     - 0.675
   * - tot
     - ToT at 25 ke-
     - us
     - 1.534
     - 1.684
     - 1.464
     - 1.626
     - 1.427
   * - tot
     - disc delay at 4 ke-
     - ns
     - 52.49
     - 53.65
     - 47.55
     - 58.8
     - 49.35
   * - release_hits
     - 10 us hit against settled, worst first hit
     - %
     - 0.1933
     - 2.642
     - 5.129
     - 6.829
     - 6.561
   * - gain
     - charge gain
     - mV/ke-
     - 14.11
     - 10.53
     - 14.26
     - 10.42
     - 14.23
   * - power
     - analog active power
     - uW
     - 23.41
     - 23.16
     - 22.78
     - 26.52
     - 26.01
   * - startup
     - enable to a settled 15 ke- hit
     - us
     - 6.5
     - 7
     - 6.5
     - 6.5
     - 6.5
   * - injector
     - injector charge error, worse step
     - %
     - 0.01166
     - 0.0233
     - 0.07897
     - 0.06099
     - 0.0874

The ToT INL misses its 3% at ss_hot and ff_slow_passives, where the hot transistors meet high
capacitors, and release_hit_tot misses its 5% at ss_fast_passives, ff_slow_passives and ff_cold. Both
stand on the pending list. At ff_cold the hold is armed just after the 4.0 us hit, since disc fell
from the release transient 3.00 us after enable. Every other row of these benches that the
specification holds at every corner is met. The charge gain at ff_slow_passives, 10.42 mV/ke-,
lies 4.2% above its lower limit. The analog power above 25 uW at ff_slow_passives and ff_cold and
the injector's capacitance are figures only.

Core of commit fe8a24e, low-vt pair
-----------------------------------

The figures below come from ``signoff sim`` with the amplifier core extracted, on the design of
commit 1596c1f, whose Krummenacher pair was drawn in low-vt devices of W 2 um and L 2 um. Each run
used a copy of bench/crossings.toml under another name, one for each bench, so that they could run
side by side. The tot bench takes its hits 0.75 ke- apart. The gain, power, startup and injector
benches ran at ss_hot on commit 1596c1f and at the other three crossings on commit fe8a24e, whose
circuits and benches for those rows are the same.

.. list-table:: Crossings on the low-vt pair, amplifier core extracted
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - ff_low_supply
     - ss_hot
     - ss_fast_passives
     - ff_slow_passives
   * - tot
     - ToT INL, worse of 0 and 1 nA
     - %
     - 0.7323
     - 2.135
     - 0.822
     - 2.328
   * - tot
     - ToT at 25 ke-
     - us
     - 1.417
     - 1.541
     - 1.378
     - 1.47
   * - tot
     - disc delay at 4 ke-
     - ns
     - 52.6
     - 53.7
     - 47.64
     - 58.73
   * - gain
     - charge gain
     - mV/ke-
     - 13.28
     - 10.25
     - 13.56
     - 10.08
   * - power
     - analog active power
     - uW
     - 23.41
     - 23.16
     - 22.78
     - 26.48
   * - startup
     - enable to a settled 15 ke- hit
     - us
     - 6.5
     - 6.5
     - 6.5
     - 6.5
   * - injector
     - injector charge error, worse step
     - %
     - 0.1117
     - 0.04115
     - 0.09099
     - 0.4189

Every row of these benches that the specification holds at every corner was met at the four
crossings. The charge gain at ff_slow_passives, 10.08 mV/ke-, lies 0.8% above its lower limit. The
analog power of 26.5 uW at ff_slow_passives and the injector's capacitance, 5.86 fF with low
capacitors and 8.96 fF with high ones, are figures only. The pair left the release_hits bench's 10 us
hit up to 12.11% short at ff_low_supply, 10.10% at ff_cold and 8.61% at ss_hot (commit 36c8bdc),
and was taken back.

With the hits 0.375 ke- apart, the tot bench gave 2.200% at ss_hot, 0.065 point above the figure in
0.75 ke- steps (``signoff sim`` of a copy of the bench with the halved step, commit fe8a24e,
amplifier core extracted). The 0.75 ke- grid is therefore fine enough for the INL row.


Core of commit 28aa890
----------------------

The figures below come from ``signoff sim bench/crossings.toml BENCH --corner CROSSING`` for each
bench and crossing, on the design of commit 28aa890 with the amplifier core extracted. The gain,
power, startup and injector runs are those of `make crossings`, and the tot runs were started one
by one with the same command.

.. list-table:: Crossings on the design of commit 28aa890, amplifier core extracted
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - ff_low_supply
     - ss_fast_passives
     - ff_slow_passives
   * - gain
     - charge gain
     - mV/ke-
     - 14.11
     - 14.26
     - 10.42
   * - power
     - analog active power
     - uW
     - 23.41
     - 22.78
     - 26.52
   * - power
     - power-down current
     - nA
     - 4.444
     - 1.087
     - 5.130
   * - startup
     - enable to a settled 15 ke- hit
     - us
     - 6.5
     - 6.5
     - 6.5
   * - tot
     - ToT INL, worse of 0 and 1 nA
     - %
     - 0.8582
     - 0.5503
     - 2.859
   * - tot
     - ToT at 25 ke-
     - us
     - 1.534
     - 1.464
     - 1.626
   * - tot
     - disc delay at 4 ke-
     - ns
     - 52.49
     - 47.55
     - 58.8
   * - injector
     - injector capacitance
     - fF
     - 5.864
     - 5.864
     - 8.965
   * - injector
     - injector charge error, worse step
     - %
     - 0.01166
     - 0.07897
     - 0.06099

Every row that the specification holds at every corner is met at the three crossings. The ToT INL
at ff_slow_passives is 2.86% against 3%, where the core of commit ff93066 gave 3.17% (below). The
analog power of 26.5 uW at ff_slow_passives and the injector's capacitance at its MIM corners are
figures only, as above.

Core of commit ff93066
----------------------

The figures of this section and the next were taken on an earlier core, before the holder and the
hold.

.. list-table:: `make crossings` on commit ff93066, whose core returned T3's current through the
   diode T2 on lk and had no holder, amplifier core extracted
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - ff_low_supply
     - ss_fast_passives
     - ff_slow_passives
   * - gain
     - charge gain
     - mV/ke-
     - 14.02
     - 14.24
     - 10.27
   * - power
     - analog active power
     - uW
     - 23.4
     - 22.8
     - 26.24
   * - power
     - power-down current
     - nA
     - 4.105
     - 0.7424
     - 4.778
   * - startup
     - enable to a settled 15 ke- hit
     - us
     - 3
     - 3
     - 3.5
   * - startup
     - lk at the park release against settled
     - mV
     - -5.687
     - -0.506
     - -5.55
   * - tot
     - ToT INL, worse of 0 and 1 nA
     - %
     - 1.44
     - 1.214
     - 3.169
   * - tot
     - ToT at 25 ke-
     - us
     - 1.078
     - 1.067
     - 1.132
   * - tot
     - disc delay at 4 ke-
     - ns
     - 49.07
     - 43.25
     - 54.36
   * - injector
     - injector capacitance
     - fF
     - 5.864
     - 5.864
     - 8.965
   * - injector
     - injector charge error, worse step
     - %
     - 0.04954
     - 0.08299
     - 0.03968

On that core the ToT INL missed its 3% limit at ff_slow_passives with 3.17% (2.56% with 1 nA), where
the fast transistors at 70 C meet high capacitors. Three attempts are recorded below, and the row
stood on the pending list with its best figure until the core of commit 28aa890 met it on the grid
of its time, 3 ke- steps. The charge gain there was 10.27 mV/ke-, 2.7% above its limit, because Cf
is at its high corner. The analog power of 26.2 uW at ff_slow_passives is a figure only, since the
specification holds power at typical. The injector's capacitance follows its MIM corner, and its
charge error stays under 0.1% at every crossing. The start-up figures were taken before the logic's
blanking grew to 300 clocks after the park release, which puts the first counted hit at 5.5 us after
enable or later on the 0.5 us grid of the bench.

ToT INL at ff_slow_passives
---------------------------

The ToT curve there is concave: the 4 and 25 ke- points lie 36 and 18 ns below the fitted line and
the middle lies above it. The model bench at that crossing (``signoff sim bench/crossings.toml
model --corner ff_slow_passives``) agrees with the transistors within 0.9% at 15 ke- and gives an
INL of 2.91% over the same eight points. With one parameter moved at a time, the model's INL falls
to 1.60% with the pair slope v_pair at 0.7 times its fitted value and rises to 4.24% at 1.3 times,
while twice the leakage loop's time constant (twice Cleak) gives 2.66% and 1.17 times the
discharge current 2.77%. The curve is set by the last part of each pulse, where out comes within a
few pair slopes of rest and the pair leaves its constant discharge, and a long hit reaches it
with T1 weakened by the droop of Cleak. The threshold sits 16 mV below vfbk by the plan's bench
reference, and the pair is already in weak inversion, so the slope near rest can't be made much
steeper.

.. list-table:: Attempts on the ToT INL at ff_slow_passives, worse of 0 and 1 nA
   :header-rows: 1
   :widths: 55 25 20

   * - Attempt, run
     - View
     - ToT INL
   * - None, the design as it stands (``signoff sim bench/crossings.toml tot --corner
       ff_slow_passives --schematic`` on commit 1672b00)
     - schematic
     - 3.51%
   * - 1: Cleak doubled to 0.6 pF, four MOS units (same command, scratch copy of 1672b00)
     - schematic
     - 3.35%
   * - 2: Cleak doubled and the tail's base raised from six to seven units, I_K 14 nA (same
       command, scratch copy)
     - schematic
     - 3.29%
   * - 3: the tail at 18 nA, which is tail code 3 of the design as it stands
       (``signoff sim bench/crossings.toml tot_code3 --corner ff_slow_passives`` on 1672b00)
     - extracted core
     - 2.89%

Only a tail of 18 nA meets the limit. As the default it would put the highest code at 24 nA and
its 25 ke- ToT near 0.60 us, on the 0.6 us limit of the tail code 3 row, so it needs a tail step
of about 1 nA in place of 2 nA. That change of the tail range is not made, and the default
setting kept 3.17% at this crossing on the extracted core of that commit.

First cut
---------

The same benches ran at the crossings on the schematic of the first cut, before the start-up and
noise repairs. The start-up at ss_fast_passives took 9.5 us, against 10 us. The injector bench was
then in its first form, which sized each step from the capacitance at the corner, and a 25 ke-
step of 683 mV at ss_fast_passives lost 8.8% of its charge, because the plate switch cannot pass
more than about 0.85 V at 1.7 V and 0 C. The injector bench now uses the plan's fixed steps of
87.5 and 547 mV, whose top level is 0.85 V, and its first-cut figures are not listed.

.. list-table:: First cut, `make crossings` on commit 8210eee, schematic
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - ff_low_supply
     - ss_fast_passives
     - ff_slow_passives
   * - gain
     - charge gain
     - mV/ke-
     - 14.95
     - 15.26
     - 10.55
   * - power
     - analog active power
     - uW
     - 23.38
     - 22.78
     - 26.21
   * - power
     - power-down current
     - nA
     - 3.921
     - 0.5796
     - 4.583
   * - startup
     - enable to a settled 15 ke- hit
     - us
     - 3
     - 9.5
     - 3.5
   * - startup
     - lk at the park release against settled
     - mV
     - -0.33
     - -2.894
     - -0.44
   * - tot
     - ToT INL, worse of 0 and 1 nA
     - %
     - 1.182
     - 0.9331
     - 2.676
   * - tot
     - ToT at 25 ke-
     - us
     - 1.128
     - 1.114
     - 1.218
   * - tot
     - disc delay at 4 ke-
     - ns
     - 44.13
     - 39.75
     - 48.36
