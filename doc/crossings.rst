Crossings
=========

The corners of the sign-off run are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors
high) and ff (1.9 V, 70 C, resistors and capacitors low). The specification's ranges also allow
three crossings, which bench/crossings.toml adds to the channel's configuration from the locked
corner file. `make crossings` runs each block's shortest bench once at each crossing, outside CI,
and leaves its log in build/crossings/.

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

The blocks are covered by these benches: csa_core by gain, bias_gen by power and by the start-up
from power-down (startup), disc with trim_dac by tot, and the injector by its own bench. Rows that
the specification holds at typical alone (analog power, the injector's capacitance) are printed at
the crossings as figures, and their limits do not apply there.

Final design
------------

.. list-table:: Final design, `make crossings` on commit ff93066, amplifier core extracted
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

The ToT INL misses its 3% limit at ff_slow_passives with 3.17% (2.56% with 1 nA), where the fast
transistors at 70 C meet high capacitors. It is not mended and stands on the pending list. The
charge gain there is 10.27 mV/ke-, 2.7% above its limit, because Cf is at its high corner. The
analog power of 26.2 uW at ff_slow_passives is a figure only, since the specification holds power
at typical. The injector's capacitance follows its MIM corner, and its charge error stays under
0.1% at every crossing. The start-up figures were taken before the logic's blanking grew
to 300 clocks after the park release, which puts the first counted hit at 5.5 us after enable or
later on the 0.5 us grid of the bench.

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
