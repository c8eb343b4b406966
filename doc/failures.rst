Design failures
===============

Each failure met while the first cut was built is listed with its cause and its fix. Figures are
from the schematic at tt unless a corner is named.

Discriminator and trim
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim currents did not move the threshold.
     - The trim_p and trim_n ports were nets of their own, apart from the stage-1 load nodes.
     - The stage-1 load nodes are the trim_p and trim_n ports.
   * - PMOS devices in the first schematics were wired drain for source.
     - The pin positions assumed for the kit's pfet symbols were those of the nfet symbols. The
       pfet symbols put the drain at the bottom.
     - Pin positions are read from the symbol files when a schematic is written.
   * - disc was slow to fire and walked 24 ns between 4 and 25 ke-.
     - The input device sat in triode at rest, and stage 2 had a large gate and switched far from
       balance.
     - Small clamp diodes on both stage-1 nodes, two fingers on the input pair and a small L = 3 um
       stage-2 device. The delay is 48 ns at 50 mV and 32 ns at 320 mV, the walk 15 ns.
   * - disc stayed high for 0.9 us after wake-up.
     - Stage 2 was parked low in power-down, which is the firing state.
     - Stage 2 is parked high. A 0.5 V runt remains at ss, below the logic threshold and inside the
       park window.
   * - Power-down current decayed slowly, 15 nA on average.
     - vbn_dac floated in power-down in the block test.
     - bias_gen clamps vbn_dac to vss while pd is high.

Benches and measurement
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every hit drove the amplifier output to ground.
     - The hit current was written with the charge of a kilo-electron per electron, 1000 times too
       large.
     - The sensor model takes its charge in electrons times the elementary charge.
   * - The phase margin read 452 deg and then, with a wrong current sign, a loop gain of the wrong
       sign.
     - The current-injection ratio of the double-injection method was taken with the wrong sign, and
       the continuous phase may start on any turn.
     - The ratio follows the injection current into the receiver, and the margin is taken relative
       to the phase at the lowest frequency. A transconductor into a low-impedance receiver is kept as
       a test, because it gives the wrong sign a loop gain of -10.9 in place of 9.09.
   * - Loop counters in the bench control scripts were lost after the first analysis.
     - ngspice keeps a vector made after an analysis in that analysis's plot, so the next analysis
       hides it.
     - Every loop vector is made before the first analysis, in the constant plot.
