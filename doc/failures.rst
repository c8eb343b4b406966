Design failures
===============

Each failure met while the first cut was built is listed with its cause and its fix. Figures are
from the schematic at tt unless a corner is named. They come from the block test decks that were run
while each block was sized, except where a figure is said to come from the signoff run of the whole
channel.

Amplifier and bias generator
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the open-loop gain near 135 (a short output device without cascode) the charge gain was
       10.6 to 11 mV/ke- at tt and came near 9 mV/ke- at ss with the capacitors high.
     - The Krummenacher pair discharges the input during the rise, which costs about 10% of the
       slope, on top of the C_in/A0 loss. The short device also added 1/f noise and an offset that
       moved with bias.
     - A full folded cascode, whose open-loop gain was 6800 at tt in the block test. The signoff run
       gives a gain slope of 12.7 mV/ke- at tt, 10.7 at ss and 15.0 at ff. The plan's choice of A0
       near 135 is not kept.
   * - The OTA was dead at its operating point, with in at 0.5 V.
     - A 0.42 um wide bias diode against 12.6 um wide folding sources gave a ratio error of 9 from
       the narrow-width effect.
     - Every mirror ratio is built from identical unit devices.
   * - Bias lines took 1 to 2.5 us to settle after power-down.
     - The PMOS bias line carried 1.5 pF at 200 nA.
     - Small units (W 1 L 1, W 0.5 L 1) and boost legs. The lines settle in about 1 us.
   * - Phase margin was 56 deg, with the feedback factor halved at 10 MHz.
     - Large T3 and T4 devices coupled out into in through their shared tail.
     - T3 and T4 units of W 0.42 um, L 3.4 um. The signoff run gives 72 deg at tt.
   * - The T1 stack delivered 1.2 nA in place of 7.3 nA at the park release, and lk sagged 3 mV
       afterwards.
     - The inner nodes of the series stacks recover slowly from the 0.7 V swing of lk in power-down,
       about 3 us for T1 and 5 to 10 us for the 16-unit T2.
     - Narrower units (W 16 um, L 0.3 um) and a smaller Cleak.
   * - With Cleak at 2 pF the leakage loop settled too slowly for the 10 us start-up.
     - T2 runs with I/gm near 44 mV rather than n UT, so the loop time constant grows in proportion.
     - Cleak is a 0.6 pF MOS capacitor, 0.97 pF on lk in all. The plan's choice of 2 pF is not kept.
   * - lk lagged vpre by 5 to 30 mV at the park release.
     - At 1.1 V the transmission gate on lk was nearly off from body effect.
     - A low-Vt NMOS switch (W 4 um) with a half-size dummy, beside a PMOS of L 0.5 um.
   * - Power-down current reached 55 nA at ff and 70 C.
     - Inverters and power-down clamps of L 0.15 um leaked 18 nA each. The lk switch PMOS at
       L 0.15 um also leaked 0.2 nA into lk.
     - L 0.5 um for these devices. Power-down current is 0.2 nA in the block test.
   * - A matched helper replica for the boost left vpre 6 mV high at the park release.
     - The helper's error added to the replica's.
     - A plain 2 uA sink on vpre during boost, so that vpre approaches its target from below.
   * - The vbn_dac line gave 19 nA in place of 25 nA.
     - A W 1.25 um leg fell into another model bin.
     - W 1 um, L 0.87 um, which gives 24.9 nA.
   * - The OTA mirror had 30 mV of saturation margin.
     - The vbn_casc diode was too short.
     - A longer vbn_casc diode at 80 nA.
   * - disc went high at the park release and stayed high until 3.07 us after enable at tt and
       4.98 us at ss, past the logic's arming at 2.6 us, so every hit before 5 us at ss was spoilt
       (startup bench of the signoff run, 1 nA).
     - The charge of the park switches in csa_core moved out by only 2 mV. The replica in bias_gen
       was switched off at its drains on the fast park edge. Its PMOS legs fell out of saturation and
       coupled 16 mV into pbias, and its sink cascode, whose gate was iref, coupled 17 mV into nref.
       vbn_krum sagged 7.6 mV, I_K fell for about 1 us, and out dipped 15 mV below the resting value
       that sits only 3 to 4 mV above vth at 1 nA.
     - The gates of the replica legs reach pbias through a switch that opens on park, and are pulled
       to vdd afterwards. The drain switches of the replica open on a late park edge, starved from nref,
       about 170 ns after the lk switch. The sink cascode takes its gate from a diode in the replica's
       own leg. In block decks the release now moves nref by 0.9 mV and pbias by 0.9 mV, and disc stays
       low at tt, ss and ff. With the later stack units the startup bench gives ready at 5.0, 3.5
       and 5.5 us at tt, ss and ff, and 2.5 us at every corner at tail code 3.
   * - The first cascode diode of the replica sink, with the leg switch above it, left lk 35 mV high
       at the park release in a block deck at tt.
     - The NMOS leg switch at 1.06 V had too little gate drive, so the PMOS legs went into triode.
     - The leg switch sits below the cascode diode, near 0.5 V.
   * - After a precharge within 0.6 mV, the ToT 9 us after enable was still 2.4% long at tt, 5.8% at
       ss and 1% short at ff (block decks, 1 nA).
     - The inner nodes of the 16-unit T2 stack, of W 16 um units, start from vdd and settle through
       the stack's own 4 nA, so lk sagged 1.7 mV after the release and recovered with the loop time
       constant.
     - Units of W 8 um with 26 sink units gave -0.3%, +1.3% and -2.1% (block decks). The units are
       now narrow and long, as the next entries say, and their inner nodes are far smaller.
   * - Replica sink and diode units of W 2 um, L 2 um, tried for matching, left the ToT 9 us after
       enable 40% short at tt and 60% short at ss (block decks).
     - Four times the gate area on rep_ref at 120 nA could not settle within the park window.
     - The units stay at W 1 um, L 1 um.
   * - With units of W 8 um the precharge did not hold over mismatch. Over ten samples the ToT 9 us
       after enable was 0.65 to 6.8% off its settled value at tt and 0.75 to 5.9% at ss, three
       samples beyond 5% (startup_mismatch bench).
     - lk at the park release was 5.6 mV rms off its settled value. The error is the sum of several
       open-loop mirror errors of a few mV each: the replica's NMOS mirror, its PMOS copies of pbias,
       the Krummenacher tail unit against its diode and the pbias legs of the vbn_krum diode. Making
       any one of them four times larger in a block deck removed at most 3 mV of a 14.6 mV sample.
       With T2 in weak inversion each mV moved the T1 current by about 2.6%.
     - T1, T2 and the replica are built from units of W 0.42 um, L 2 um, which run in moderate
       inversion, so a mV of lk moves the T1 current less, and the stack nodes are small. The sink has
       24 units and Cleak is 0.3 pF (next entry). The startup_mismatch bench gives 0.40 to 2.26% at
       tt and 0.51 to 1.62% at ss.
   * - With Cleak at 0.15 pF one of ten samples at tt had disc high from 2.71 to 3.66 us after enable,
       which spoilt its hit (startup_mismatch bench).
     - That sample's OTA offset sent out 130 mV up at the park release. Its recovery moved lk, on the
       smaller capacitor, far enough to pull out 5 mV below vth.
     - Cleak of two units of W 10 um, L 1.8 um, 0.3 pF. The sample's hit is then within 1.4%.
   * - With Cleak at 0.3 pF the ToT INL at ss is 2.95% against the 3% limit, up from 2.34% (tot
       bench). Cleak at 0.45 pF gave 2.81%, but two of the first eight samples at tt were then 5.2
       and 5.5% off 9 us after enable (startup_mismatch bench).
     - lk drifts up while T3 is off during a hit, and the drift moves the T1 current more with the
       smaller capacitor. A larger capacitor slows the loop that removes the precharge error.
     - Not fixed. Cleak stays at 0.3 pF, which meets both rows.
   * - 3 of 30 mismatch samples at tt locked up, with both folding nodes of the OTA near ground and
       in near 0.65 V.
     - The folding sources carried only 11 to 13% more than half the tail current. The two bias lines
       come from single diodes, whose mismatch is larger than that margin, so a folding node could
       collapse and the OTA stop.
     - The folding sources carry 4.7 uA against 3.6 uA for each half of the tail (24 and 46 units).
       An operating point of every one of the 30 samples now has its folding nodes near 1.4 V, and
       the trim bench of the signoff run gives 55 e- rms after trim over the same 30 samples.
   * - Unit arrays drawn with m= took one mismatch draw for the whole array.
     - ngspice applies one mismatch draw to every copy that m= makes, which overstates the spread of
       an array of units and understates its averaging.
     - Arrays of units are xschem vector instances (for example M4[23:0]), one device and one draw
       for each unit, as the layout will draw them.
   * - A Krummenacher tail of long units in series (L 1 um then three of L 20 um) gave 181 e- at tt
       against 194 e- for the single device, far less than its lower gm/Id promised, and the run at
       ss stopped with a model error.
     - The gate capacitance of long units shorts the inner nodes of the stack above about 100 kHz,
       so in the 0.3 to 2 MHz band the drain unit makes the noise alone. The kit has no valid
       model for an nfet_01v8 of W 0.42 um and L 20 um at ss (Pclm below zero).
     - Eight W 0.42 um, L 1 um units in series, with the bias diode built as ten such stacks. Copies
       of the noise bench at tt give 179 e- with the previous pair.
   * - The stacked tail at first left vbn_krum 32 mV short of its final value at the park release,
       with a stack of L 1 um and two of L 10 um, in the wake sequence of the power bench at tt.
     - Ten diode stacks and the tail put 97 um2 of gate on vbn_krum, which 120 nA charges in about
       4 us.
     - Short units, which keep the gate area on vbn_krum near that of the previous W 1 um, L 4 um
       mirror.
   * - With one more T4 unit (ratio 3 to T3) the rest margin rose to 23 mV at ff and 70 C, but the
       ToT INL at ss rose to 4.1%. Two T4 units of L 2.5 um gave 15.5 mV and 3.6%. Both are from copies
       of the baseline bench at ff and 70 C and of the tot bench at ss.
     - A threshold further below the resting output shortens the ToT of a 4 ke- hit more than the
       others. A small pair with little capacitance on its tail node also discharges in more of a
       small hit during the rise.
     - T3 two units and T4 five units, all of L 3.4 um. The signoff runs give a rest margin of at
       least 14.3 mV and an INL of at most 2.59% (Amplifier noise, section Threshold, baseline and
       linearity, lists every variant).
   * - With the rest margin at 14.3 mV the noise firing rate at ff came to 107 per second, in a
       copy of the noise bench.
     - The zero-crossing rate of the output noise is about 17 MHz, set by the noise above 10 MHz,
       so the margin must exceed about 5.8 times the rms noise.
     - Not fixed. T4 of L 3.2 um with C2 at 6.5 um square gave 0.46 per second at ff, but see the
       next entry. The kept pair gives 93 per second at ff in the noise bench.
   * - With T4 of L 3.2 um and C2 at 6.5 um square, the ToT INL at ss with tail code 3 came to
       3.39% in the tot_code3 bench of the signoff run.
     - The 2.3 mV of extra offset moved the threshold further from the resting output, and the
       larger tail discharges more of a 4 ke- hit during the rise.
     - T4 back to L 3.4 um and C2 back to 5.9 um square, at the cost of the noise firing rate.
   * - With the extracted core, 3 of the 20 samples of the startup_mismatch bench (tt sample 6, ss
       samples 6 and 7) had disc high after the logic armed at 2.63 us, from 2.75 us until as late
       as 4.54 us, so their hit 9 us after enable counted as spoilt (``signoff run
       signoff/cestot.toml`` on commit ff93066). All 20 were met on the schematic.
     - In those samples out dips up to 20 mV below its resting level between 0.6 and 2.4 us after
       the park release. The cause in the extracted wiring was not isolated.
     - The logic blanks disc until 300 clocks after park falls (500 clocks after pd), 5.1 us after
       enable. The signoff run on commit d5cf8c9 then gives at most 3.45% over the 20 samples and
       ready at 5.5 us at every corner and tail code.
   * - Filter capacitors of 0.5 pF on the bias lines left them 160 to 240 mV short at the park
       release (bias generator decks).
     - The diodes charge them with only three times their 120 nA during boost.
     - Pseudo-resistors of large value work into the core's own gates, and only vbn_krum gets a
       0.17 pF capacitor.
   * - Long triode resistors with their gate at vdd on the PMOS lines left vbp_src 17 to 32 mV off
       at the release.
     - Their inverted channel is 0.18 pF to vdd.
     - One or two short units.
   * - The unmatched pbias boost overshot the lines by 20 to 120 mV when boost ended (vbn_casc
       +117 mV at ff).
     - The boost legs fed the diodes at a density that the diodes did not share.
     - Helper diodes that grow each line's diode by the boost ratio while boost is high, and a
       pbias helper.
   * - Switching the boost legs off kicked nref by 32 mV.
     - Their drains collapsed on the edge.
     - The legs run into vdd until the late park edge, which leaves 9 mV. A PMOS dump switch gave
       27 mV, since it barely conducts near 1.1 V.
   * - The bypass switch of vbn_krum injected 10 mV onto its 75 fF, and a half-size dummy
       overcompensated by 3 to 15 mV.
     - The switch charge is large against the line's capacitance.
     - An L 0.15 um switch without dummy, the 0.17 pF capacitor and the krum helper, about 1 mV.
   * - A low-vt vbn_casc helper against a regular-vt diode held the line 68 mV low during boost.
     - The two devices have different thresholds.
     - The helper is the diode's own device type.
   * - lk could not be brought within 1 mV of its settled value at every corner by the replica's
       unit counts alone; about 3 mV remains.
     - The sixteen-unit T1 stack passes 1/218, 1/227 and 1/209 of sixteen parallel units at tt,
       ss and ff near 3 nA, and the ratio grows with current.
     - Not fixed. The replica aims at the 1 nA case at tt.
   * - The cause of that dip, found on commit 6058fcb by rerunning startup_mismatch on tt sample 6
       with the extracted core and with the extracted capacitors removed one group at a time
       (eight samples at tt and ss, extracted and schematic). Removing the couplings to lk and to
       vbn_krum moved the dip by less than 5 of its 54 mV, removing the wiring of vbp_src alone
       removed it, and removing all wiring left a 9.6 mV dip and no crossing of vth.
     - vbp_src and vbn_tail carried 87 and 92 fF of wiring against the 20 fF that the bias
       generator's schematic allowed for, so at the release they were still 24 and 13 mV from their
       final values at tt (50 and 38 mV at ss). As they settled, the folding nodes swung by up to
       200 mV and moved the OTA's offset by about 4 mV, which came out 13 to 19 times larger at out.
       A second cause was the precharge of lk, 15 to 18 mV low in some samples on the schematic too,
       after which out sagged for up to 3 us. The couplings to lk and vbn_krum were not the cause.
     - The redrawn core carries 49.5 and 46 fF on the two lines, the bias generator keeps each
       line on its diode through a switch until park falls (within about 1 mV at the release), and
       the holder takes the precharge error. Over mismatch the precharge still leaves lk up to
       35 mV off, which keeps out below vth for up to 3.5 us at ss (startup_mismatch deck), so the
       logic blanks disc for 400 clocks after park falls, 4 us.
   * - After the noise and start-up changes were joined, ``signoff run signoff/cestot.toml`` gave a
       charge gain of 2e-7 mV/ke- and out at 0 V, and ngspice found park_late floating.
     - The Krummenacher diode stacks and the replica's late park inverter had been placed at the
       same coordinates in the bias schematic, and xschem joined the pins that overlapped.
     - The diode stacks sit 2000 units lower. The bias netlist was compared device by device with
       the netlists of the two separate changes and is the same.

ToT linearity at the low end
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The tot bench took its hits 3 ke- apart, and the ToT INL grew as the grid was refined. At
       ss_hot it gave 2.77%, 3.23% and 3.45% in 3, 1.5 and 0.75 ke- steps with 0 nA, on the core
       of commit 6a79ecf (extracted).
     - A coarse grid gives the bent low end more weight in the fit, which pulls the line towards
       it.
     - The tot bench steps 0.75 ke- from 4 to 25 ke-, and `make crossings` runs ss_hot.
   * - On that grid the ToT INL was 3.456% at ss_hot against 3% (``signoff sim`` of the tot bench
       with a copy of bench/crossings.toml, extracted core of commit 6a79ecf).
     - A 4 ke- hit peaks only 41 mV below rest at ss_hot, and the pair does not steer fully between
       there and the threshold 17 mV below rest, so small hits return slower. Read from out against
       vth, the same records give 3.26%. T3 and T4 in nfet_01v8 of W 0.42 um and L 3.4 um have a
       weak-inversion slope factor of 1.64 at ss and 70 C.
     - T3 and T4 became nfet_01v8_lvt of W 2 um and L 2 um, slope factor 1.27, on commit 1596c1f.
       Probe decks on copies of the extracted core gave 2.96% with the low-vt device at the old
       size and 9.1% at W 4 um and L 3.4 um, whose tail node lags far behind out. The tot bench on
       commit 1596c1f gave 2.135% at ss_hot and 2.328% at ff_slow_passives. The pair was later
       taken back (last rows).
   * - With the new pair, the model bench gave 5.08% at tt against 5%.
     - The model's pair lag of 110 ns, a first guess that the fit does not set, was too slow for
       the new pair.
     - The first guess was 40 ns while the low-vt pair stood, which gave 0.41%, 0.29% and 1.14% at
       tt, ss and ff.
   * - With the new pair, release_hit_tot at tt rose to 8.53% against 5% (``signoff run
       signoff/cestot.toml`` on commit fe8a24e), where the core of commit 6a79ecf gave 3.04%
       (``signoff sim`` of the release_hits bench at tt). ss gave 5.78% and ff 14.75%.
     - The first hit is not held, as under "Hits before the arming of the hold" below. The
       steeper pair moves out less for the same error of T1's current, so the holder pulls lk back
       more slowly. Probe decks of the 25 ke- hit at 3.3 us left lk 7.3 mV from its rest 9.9 us
       after enable on the low-vt pair and 0.7 mV on the core of commit 6a79ecf, while out lay 7.0
       and 6.1 mV above vfbk.
     - Not mended. Low-vt pairs of W 0.42 um and L 3.4 um, W 1 um and L 2 um and W 1 um and L 3.4 um
       gave 6.14%, 8.94% and 6.88% at tt and a ToT INL of 2.961%, 2.659% and 2.234% at ss_hot
       (``signoff sim`` on copies with the size in the layout script, extracted). W 2 um and L 2 um
       kept the widest INL margin and stayed.
   * - A holder tail of about 30 nA (M60 at L 5 um, M67 at L 3.2 um to keep the settle current)
       brought release_hit_tot at tt to 2.32%, but gave 10.48% at ss and 13.58% at ff, and the
       channel bench at tt counted five of its six hits (``signoff run signoff/cestot.toml`` on a
       copy of commit 7192399 with the change, extracted). M60 at L 6 um gave 4.17% at tt with M67
       unchanged and 4.60% with M67 at L 2.7 um (``signoff sim`` of the release_hits bench at tt).
     - The faster loop brings lk back sooner at tt. The runs at ss were not probed. The lost count
       was that of the 5 ke- hit, whose disc pulse of 47.8 clocks matched the run without the
       change, and its cause was not found.
     - Not kept.
   * - With first hits added at 3.5 and 4.0 us at tt, at 2.5 us at ss_hot and at 4.0 us at ff_cold
       and ff_low_supply, the 10 us hit lay 11.77%, 8.61%, 10.10% and 12.11% short (``signoff
       sim`` of the release_hits bench on commit 36c8bdc, extracted core). The core of commit
       6a79ecf holds them within 5% except at ff_cold (last row).
     - Besides the slower return of lk (row above), out stays below vth longer after the park
       release, so the hold was armed 4.29 us after enable at tt in place of 3.48 us, and the
       hits at 3.5 and 4.0 us were no longer held.
     - The earlier pair is back (last row).
   * - The holder's input pair M61 and M62 in nfet_01v8_lvt at the same size gave 9.93% at tt,
       6.21% at ss_hot, 8.51% at ff_cold and 10.59% at ff_low_supply (same bench on a copy of
       commit 36c8bdc with the change, extracted).
     - Not traced further. Each unheld hit still put the arming 5.0 to 6.7 us after enable at tt,
       as on the core without the change.
     - Not kept.
   * - With T3 and T4 back in nfet_01v8 of W 0.42 um and L 3.4 um on commit 30eb66f, the ToT INL is
       3.456% at ss_hot and 3.572% at ff_slow_passives against 3%, and release_hit_tot gives
       8.29% at ss, 14.62% at ff, 6.56% at ff_cold, 5.13% at ss_fast_passives and 6.83% at
       ff_slow_passives, against 3.04% at tt, 2.64% at ss_hot and 0.19% at ff_low_supply (``signoff sim`` of the tot and release_hits benches with copies of
       bench/crossings.toml on the circuits of that commit, extracted core).
     - The bend at the low end, as in the second row. At ss the first hits leave the 10 us hit
       long, by up to 8.29%. At ff_cold disc fell from the release transient 3.00 us after enable,
       so the hold is armed about 1 us later, just after the 4.0 us hit.
     - Not mended. The specification says that start-up matters as much as noise, and at the
       typical corner the low-vt pair left a hit after an unheld one up to 11.8% short, where
       this pair misses the ToT INL by about half a point at two hot crossings. The earlier pair
       therefore stays, and both misses stand on the pending list.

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

Noise
-----

The specification's ENC limit of 180 e- rms is not met. Three attempts were made on the first cut,
each measured with block decks at tt, ss and ff and with a copy of the noise bench. Every attempt
held the gain, phase margin, ToT, start-up, baseline and power-down figures.

.. list-table::
   :header-rows: 1
   :widths: 16 48 12 12 12

   * - Attempt
     - Change
     - ENC tt
     - ENC ss
     - ENC ff
   * - first cut
     - folding sources and tail of L 1 um units, pair 2.6 uA a side
     - 254
     - 239
     - 282
   * - 1
     - folding sources, tail and their bias diodes at L 3 um, pair 3.5 uA a side, long OTA mirror,
       larger output load
     - 223
     - 211
     - 248
   * - 2
     - low-Vt input pair, whose 1/f noise in the kit's model is far lower
     - 202
     - 191
     - 227
   * - 3
     - input pair at L 0.25 um for a smaller C_in, pair 4 uA a side
     - 191
     - 181
     - 215
   * - 4
     - Krummenacher tail as eight short units in series, pair offset (T3 two units, T4 five),
       worse of 0 and 1 nA with diode leakage
     - 186.7
     - 177.1
     - 203.9

The ENC figures are from the copy of the noise bench, in e- rms on the schematic. Attempt 3 was kept
in the first cut, with the folding margin of the amplifier table on top of it, which brings the pair to 3.6 uA a side.
The whole signoff run then gave 194.5, 184.7 and 215.4 e- rms at tt, ss and ff. The Krummenacher
side alone gave about 130 e- at tt (the I_K tail 80, the T1 stack 67, T3 48
and T4 2 x 39). This is shot noise in weak inversion and does not change with I_K or with the sizes
tried, and the input pair adds about 60 e- from each device. Filters on the tail and folding-source
bias lines were tried at tt and gained about 11 e-, but left the lines up to 0.17 V from their
working value at the ss park release, so none is kept.

Attempt 4 is kept. Its figures are from the noise bench of the signoff runs, which now draws the
leakage from a diode and takes the worse of 0 and 1 nA (197.2 e- at ff with no leakage). The tail
stack lowers its own share from 90 to 58 e- at tt. The larger pair that the rest margin needs puts
more capacitance on the tail node, which sends more of the T4 shot noise into in, so T4 rises from
58 to 80 e-. The specification's limit is met at ss only.

Together with attempt 4, building T1 and T2 from units in moderate inversion (see Amplifier and
bias generator) lowers the T1 shot noise. Alone, on the earlier pair, it gave 181.2, 175.2 and
193.5 e- rms at tt, ss and ff in the noise bench with an ideal leakage source.

Leakage loop, hold and noise
----------------------------

The failures below were met while the leakage loop was turned into a holder and the amplifier's
noise was brought down. Figures are from copies of the benches on the schematic unless a run of
the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the T2 diode on lk, out moved 5.3 mV between 0 and 1 nA at tt (baseline deck) and the
       ToT of a 25 ke- hit at ss grew by 2.1%, and by 11% at 25 ke- in the extracted run.
     - T2 returns T3's current to T1 through a loop of finite gain, so the pair takes part of the
       leakage: its split moves, and the discharge that a hit sees falls from I_dis to about
       I_dis - I_L/(1 + k).
     - lk integrates: first T3 against a reference of I_K/2, then out against vfbk (the holder,
       below). The shift falls to 0.3 mV and the ToT change to 1.4% at ss.
   * - An integrating loop with a reference of I_K/2 left the resting output 12.6 mV rms apart
       over ten mismatch samples at tt, and the settled ToT 9% rms apart (startup_mismatch deck).
     - The reference is the ratio of two eight-unit stacks of W 0.42 um, L 1 um and of a 2:1 mirror
       of W 0.42 um, L 4 um, about 17% rms in all, and the loop sets the pair's split to it.
     - The holder compares out with vfbk, so the rest follows the offset of its input pair (W 1 um,
       L 2 um), 5.6 mV rms over the same samples.
   * - The integrating loop's droop took the ToT INL at ss to 3.36% (tot deck, 1:1 pair, Cleak
       0.3 pF); the same deck with 30 pF on lk gave 2.63%.
     - While T3 is off during a hit the loop integrates its whole error, so lk moves, T1's current
       falls and the discharge grows along the hit.
     - The hold: while disc is high the holder's input is switched from out to vfbk, so lk keeps
       its charge. The ToT INL at ss is 1.13% with the holder (tot deck).
   * - With the hold gated by disc alone, the operating point of the noise and tot decks came out
       with out at 0 V and disc high.
     - A frozen loop is a valid DC state, and the solver found it.
     - The rising edge of disc lifts a timer node through a 58 fF MIM capacitor and a long NMOS
       pair runs it down in about 12 us; the hold needs both. At DC the timer sits at vss, so the
       operating point is unique.
   * - An NMOS switch between the reference and lk made the operating point fail to converge and
       fall back to a transient one at tt and ff.
     - Near 0.85 V on lk the NMOS switch cut off during the Newton steps.
     - A PMOS switch; with the holder the switches sit on the holder's input instead.
   * - Cutting only the reference during the hold latched the model on small hits 3 us apart,
       disc staying high for 12 us (bin bench).
     - T3 still pulls lk in the tail of a hit while the reference is cut, which moves out further
       down and keeps disc high. On the transistors the charge of the reference before and after
       the hold outweighed it (12 hits 3 us apart moved lk by 1.3 mV at tt), but the model had no
       such margin.
     - The holder is switched at its input, which freezes lk whatever T3 does, and the model
       freezes its loop during the hold.
   * - Opening T3's source during the hold instead halved the ToT at ss and fired disc a second
       time on each hit (tot deck).
     - With T3 cut, T4 kept the whole tail after out had come back, so out overshot vfbk by 27 mV
       and fell back through the threshold.
     - Not kept.
   * - With a 3 us timer, a hit of 400 ke- left lk far off after the hold had ended.
     - The holder saturates during the rest of such a hit and integrates its whole tail current.
     - Two units of W 0.42 um, L 16 um in series and 58 fF give 10.4 to 13.3 us over the corners.
   * - After the park release the hold froze lk for 12 us in mismatch samples whose out dipped
       below vth at the release, so their hit 9 us after enable was spoilt (startup_mismatch deck).
     - The release dip itself raised disc, which started the timer.
     - While parked and for about 1.5 us after the release a transistor holds the timer at vss, so
       the holder removes the release transient.
   * - With a holder tail of 36 nA, out rang by about 15 mV with a period near 5 us after the
       release at ss, and ready came at 10.5 us (startup deck).
     - The sixteen-unit T1 stack, 32 um long in all, responds in about 2 us, which the fast loop
       could not wait for.
     - A holder tail of about 19 nA (W 0.42 um, L 8 um). Ready was then 6 us at ss, with the
       blanking at 400 clocks after park.
   * - With a tail of 8 nA at code 0 the ToT of a 25 ke- hit at ss came to 0.80 us, which would put
       code 3 near 0.53 us, below the 0.6 us of the tail_code3 row.
     - T3 drains to vdd and T4 to in, so T3 takes about 56% of the tail at rest, and the discharge
       is that share.
     - The tail is 6 nA at code 0 and 9 nA at code 3, from twenty diode stacks in the bias
       generator.
   * - A single input device (PMOS, W 20 um, L 0.25 um, 6.9 uA) gave 410.9 e- at ff without filters
       on the bias lines, and 148.2 e- with ideal filters, of which the folding source made 48%.
     - In a single-ended input the folding source and its bias line reach the input directly,
       where the pair cancels them as common mode.
     - The input pair is kept.
   * - The signoff run on commit d4d0b1a (clean clone, extracted core) could not measure
       threshold_spread in 4 of 30 samples, whose trip point at code 8 lay above the vth ramp.
     - The trim bench took the highest vth at which disc was still low. Since the hold, a firing
       with no hit lets out drift up until disc falls again, so the record held later and higher
       values than the first trip (1.112 V against 1.104 V at the first edge on the typical
       sample).
     - The bench takes vth at the first rising edge of disc.
   * - The same run gave 100% at tt sample 5 in startup_mismatch, and 5.1 us below vth after the
       release against the 3.9 us of the release_settle row.
     - The release kicks out up by about 180 mV in that sample, the holder pulls lk 40 mV down in
       answer, and lk, which the precharge had already left 42 mV low, takes until 5.2 us after the
       release to settle. out rang below vth twice, and the second crossing came after the logic
       was armed (wake deck of that sample with lk, hold and the timer recorded).
     - A blanking of 580 clocks after park falls gave at most 2.89% on the same records. The 40-unit
       tail (below) brought the longest time below vth over ten samples to 2.46, 3.35 and 2.59 us at
       tt, ss and ff, so the blanking stays at 400 clocks. The spread of the precharge remains
       (below).
   * - With the trim bench fixed, tt sample 22 of the extracted core gave a charge gain of
       0.03 mV/ke-, and the threshold spread came to 1.2e5 e- rms (30 samples).
     - That sample's bias generator put vbn_tail 23 mV high, and the OTA tail then passed more
       than the two folding sources together, so no operating point with both cascodes on exists.
       The tail sat at 0.13 V with both input devices on, in at 0.67 V from the operating point and
       1.24 V after a full wake with park, and out did not follow in. Over 30 schematic samples
       vbn_tail spreads 7.2 mV rms and vbp_src 11.7 mV rms (rest_mc deck).
     - The tail is 40 units in place of 46, 6.3 uA against the folding sources' 9.4 uA. The same
       sample with six tail fingers disconnected settles with in at vgnd.
   * - With the 40-unit tail, startup_mismatch at ss gave 16.5, 11.6 and 6.6% in three of ten
       samples, against 5%.
     - In ss sample 1 out fell 150 mV below vth after the release and stayed below for 1.8 us. The
       holder pushed lk up at its full current all that time and left it 77 mV above its settled
       value, which at ss takes longer than the 7 us to the hit to return (wake deck of that sample
       with lk and the hold recorded). out was 18 mV above its rest at 9 us.
     - Not fixed. A hold gate that also holds while allow_n is high (one NMOS and one PMOS more,
       drawn and passing DRC and LVS in a copy) kept lk within 3 mV through the release in that
       sample and left the hit 0.5% from its settled ToT. Over ten samples at each corner it
       spoilt 2, 2 and 5 hits at tt, ss and ff, because the allow node rose only 3 to 5 us after
       the release, with 3 nA or so from the holder's mirror, and lk kept its precharge error all
       that time. A shorter hold needs an allow delay that does not follow the holder. On commit
       528d305 the startup_mismatch row's ten samples at tt met it (2.34% at most); the ss figures
       are from signoff sim with ten samples. The row at ss and ff on the core of commit 7aa92ef is
       under Hold after the park release.
   * - lk settles 22 mV rms apart over 20 mismatch samples at tt (rest_mc deck, schematic), so a
       replica precharge can't meet it.
     - The spread follows the Krummenacher tail current, whose vbn_krum correlates with lk at
       -0.87, through T1, which runs in moderate inversion. A T1 of W 0.84 um and L 4 um units
       left the spread at 22 mV.
     - Not fixed. The replica would have to take its current from the same vbn_krum.
   * - The resting output spreads 6.2 mV rms over the same samples, which roughly doubles the
       untrimmed threshold spread and drives one trim search in twelve to the end of its range.
     - The holder's own offset, from its pair (W 1 um, L 2 um) and its PMOS load (W 0.42 um,
       L 2 um).
     - Not drawn. A pair of W 2 um, L 4 um and a load of W 0.84 um, L 8 um gave 2.5 mV rms in the
       same deck.
   * - During a hold the holder integrates its own offset into lk, because its input then sees vfbk
       against vfbk while at rest it balances out at vfbk plus the offset (trim deck, out drifted
       14 mV in 0.6 us after a firing with no hit).
     - The hold switches the holder's input, not its output.
     - Not fixed. Steering the holder's output current away from lk during the hold would freeze lk
       to the switch charge alone.
   * - The model agreed with the transistors within 5.84% at ss in the same run, against 5%, and
       within 6.89% with the 40-unit tail.
     - The fit made the pair's slope 61 to 66 mV, about twice n UT, to reach the 25 ke- ToT, which
       bent the model's curve more than the transistors'. On the transistors the split of the pair
       lags out, since the tail node between T3 and T4 moves on a few nA, and the discharge keeps
       growing beyond the pair's switching (3.35 nA 130 mV below rest and 4.1 nA 230 mV below at
       ss, from the model bench's transistor records).
     - The model's pair follows out through a lag of 110 ns. A discharge term that grows with the
       fall, fitted to the ratio of the return's slopes, went to zero in the fit, a fitted lag
       diverged, and lags of 200 and 300 ns did not converge at ss. The model bench in copies of
       the tree gave 4.21, 4.37 and 4.6% at ss, tt and ff with 150 ns, and 2.67 and 3.2% at ss and
       tt with 110 ns, with a pair slope of 39 and 41 mV.
   * - With the lag in the model the bin bench could not aim a hit at 15 clocks, below T_0.
     - The model's shortest disc pulse lasts about 20 clocks: 1600 e- gives none and 1700 e- gives
       196 ns at tt.
     - The bench's thresholds are T_i = 30 + 6i and its short hit is 24 clocks.

Hold after the park release
---------------------------

The failures below were met while the hold was made to take hits from shortly after the park
release. The early_hits bench runs the whole channel with its logic. The other figures are from
wake decks of the analog channel on copies of the extracted core with the change named, with 1 nA
and the hits 5.5 to 10 us after enable.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A hit before the hold was enabled was not held. After a 15 ke- hit 5.5 us after enable the
       15 ke- hit at 10 us was 22.42% short at tt, and after one at 7 us 22.5% short at ff
       (early_hits bench on the core of commit 8a1560f). On the analog channel a 15 ke- hit at
       4.5 us left 16.6% at ss.
     - M80 held the timer at vss until the allow node, charged by one unit of the holder's mirror,
       crossed its inverter 5.8 us after the release at tt and 7.4 us at ff. An unheld 15 ke- hit
       let the holder wind lk up by 39 mV, which the loop had not taken out by 10 us. When disc then
       fell on a timer that M80 had kept down, C3 pulled the timer 0.39 V below vss, and the timer's
       units pulled vbn_krum down by up to 30 mV for about 1 us.
     - The hold is armed once disc has stayed low for about 1 us after the release. Two units of
       L 12 um on vbp_src charge the arm node, which park and disc clear until it is up. Until the
       settle node (the former allow node) rises, M89 and M90 run the timer down faster, so that a
       disc held high by the release transient freezes lk only for a while. disc_n holds the timer
       at vss while disc is low. The early_hits bench then gives 3.42, 3.47 and 3.12% at tt, ss
       and ff with no count missing or extra (signoff run on commit 7aa92ef).
   * - Holding the timer at vss while disc was low, with C3 still on disc, cut the timer's kick from
       1.25 to 0.84 V, and at ff a 15 ke- hit at 7 us was held for its first half only and left
       5.6%.
     - The clamp let go one inverter after disc rose, while C3 coupled the edge at once.
     - C3 is driven by disc_late, one inverter after disc_n.
   * - With the short path's source above its switch, the settled 15 ke- ToT at tt fell from 0.80 to
       0.71 us. With a switch of L 8 um above the source, the kick at ff fell to 1.07 V and a
       25 ke- hit at 6 us was held for 0.59 of its 1.06 us.
     - A gate on vbn_krum whose drain follows the timer lifts vbn_krum during each hold (see the
       row on the timer's lift below). A long switch puts its channel on the timer.
     - A switch of L 0.5 um above a source of L 8 um. A 25 ke- hit at 6 us is then held whole at
       tt, ss and ff.
   * - With the arm node charged by four units of the holder's mirror, a 15 ke- hit at 7 us left
       the 10 us hit 5.6% from its settled ToT at ff.
     - The units doubled the capacitance of holder_mirror and coupled their drain steps into it,
       which slowed the holder.
     - The arm node is charged from vbp_src, which takes a track of its own in the core's channel.
   * - The startup_mismatch row gave 8.8% and 7.83% in tt samples 1 and 9 of the draws of the
       redrawn core, against 5% (signoff run on commit 7aa92ef). With signoff sim and ten samples
       at ss and ff on the same core, 4 of 10 missed at ss (22.5% at most) and all met it at ff
       (4.63% at most).
     - In those samples the precharge leaves lk 48 mV below and 46 mV above its settled value, which
       was taken for the cause. The section below shows that the park left in at vgnd rather than
       at its resting level and left the bias lines a few mV off, and that these carried the miss.
     - The amplifier is parked as a follower and the bias bypasses stay closed about 1 us after the
       release (below). Three attempts on the holder had failed first on the same draws: its tail
       at L 5 um gave 14.7%, at L 12 um 7.73%, and Cleak halved 14%.
   * - The hold timer lifts vbn_krum by about 10 mV while disc is high at tt, so the Krummenacher
       tail runs about a quarter above its resting current during a hit. With the timer's gates on
       an ideal copy of vbn_krum, a 15 ke- ToT at tt was 1.05 us against 0.785 us.
     - The timer's two units of L 16 um have their gates on vbn_krum, which the bias generator
       filters through a high resistance, and their channel charge moves when the timer is kicked.
     - Left at first, since every ToT figure and the model were taken with it. It was changed when
       a hold across the opening of the bias bypasses left vbn_krum low (next row), and each ToT
       is now about a third longer.
   * - A 15 or 25 ke- hit held across the opening of the bias bypasses left the 15 ke- hit at
       10 us 9.46% long at tt and 8.84% at ss (bypass_hits bench by signoff sim on the design of
       commit 266ddbc).
     - The diode took the timer's kick while the bypasses were closed, but the return after the
       opening pulled the filtered vbn_krum down. After a 15 ke- hit 3.5 us after enable at tt it
       lay 10.8 mV below its diode at 5.5 us and 6.5 mV at 9.9 us in a scratch deck of the whole
       channel, and it recovered only through the filter.
     - M70, M77 and M90 take their gates from vbn_timer, which bias_gen ties to the Krummenacher
       diode ahead of the filter. The same bench then gave 0.81, 2.40 and 0.83% at tt, ss and ff
       with no count missing or extra (signoff sim on the design of commit 28aa890).

Hits before the arming of the hold
----------------------------------

A hit between the park release and the arming of the hold is not held, and the release_hits bench
misses its ToT row. Three attempts on the hold were made on copies of the core of commit 29ba7f5,
drawn and extracted, and none was kept, so the core is unchanged and release_hit_tot stays on the
pending list. The probe decks are copies of the release_hits case deck that also record lk, out,
the hold and the timer. The mismatch runs are the startup_mismatch bench by signoff sim with ten
samples at tt. Each added device changes the mismatch draws, so those samples are not the ones of
the signoff run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After a 25 ke- hit 4.5 us after enable the 15 ke- hit at 10 us was 14.6% short at ff
       (release_hits bench by signoff sim on the design of commit 14e7977).
     - M80 holds the timer at vss until the hold is armed, 4.68 us after enable at ff, so the
       holder integrated the whole excursion of out onto lk. In a probe deck lk lay 52 mV high
       after the hit and 14.5 mV high at 9.9 us.
     - Not mended. The three attempts below were not kept.
   * - Attempt 1 put vth on the holder's input whenever disc was high and no hold ran. In the
       mismatch run the awake operating point of sample 8 did not converge, and the transient
       operating point that ngspice took instead left out at 0.11 V. On the schematic a 25 ke- hit
       at 3.0 us still left 4.2% at ss (probe deck).
     - M65 took its gate from disc_n and a series pair on disc and hold_n tied the input to vth, so
       the operating point took in the discriminator's decision.
     - Not kept. The next attempt makes the choice inside the hold, which is off at DC.
   * - Attempt 2 let the timer run before the arming (M80 removed), with a hold reference that M101
       tied to vth until the arming and M102 to vfbk after it. A 25 ke- hit at 4.5 us then moved lk
       by 7.8 mV in place of 52 mV at ff (probe deck on its first layout). With the reference
       chosen beside the arm logic the 15 ke- hits at ff left 1.057, 1.041 and 1.028 us against
       1.058 us settled, and in the mismatch run out stayed below vth for 4.43 us after the
       release in sample 5, against 3.9 us.
     - A deep release transient raises disc at once. The hold that it started drove the holder at
       the rate of out at vth, 16 mV from its balance, rather than at the transient's depth of up
       to 72 mV, for the 2 us of the short mode. On the first layout the arm_n and armed tracks ran
       beside holder_in, armed coupled 0.75 fF into vbn_timer, and each arming moved lk by 3 mV.
     - Not kept. The next attempt keeps the disc that rises with the release from starting a
       hold.
   * - Attempt 3 put M80 back on a release delay (M105 to M109), which holds the timer for about
       0.2 us after park falls. The 15 ke- hits at ss left 1.117, 1.119 and 1.124 us against
       1.103 us settled, where the present core gives 1.171 to 1.174 us. At ff the awake operating
       point did not converge, so the bench's settled run gave no ToT, and in sample 9 of the
       mismatch run out fell to 0 V at the release and stayed below vth until the hit, 6.97 us
       later.
     - In sample 9 in lay at 1.99 V after the power-down, where 1 nA charges it until the drain
       junction of T1 clamps it, and the follower had brought it only to 1.08 V by the release.
       The core of commit 29ba7f5 does the same with other draws (next row). The operating point
       at ff was not traced.
     - Not kept.
   * - With the seeds 2, 3, 4 and 5 in place of the default, the startup_mismatch bench on the
       core of commit 29ba7f5 missed in 4 of 40 samples, at most 100%, and release_settle missed in
       3 of them, at most 6.97 us below vth after the release (signoff sim, ten samples a seed at
       tt). The default seed of the signoff run passes.
     - In seed 3 sample 8 in lay at 2.03 V during the power-down, where 1 nA charges it until the
       drain junction of T1 clamps it, and still at 1.03 V at the park release, against vgnd at
       0.90 V. out then fell to 0 V and stayed below vth until the hit (the sample's wake deck
       rerun with in recorded). In both samples traced, this one and attempt 3's sample 9, the
       follower had not slewed in back within the 2 us of the park.
     - Not mended. The release_hits fix waits on it, since every device that it adds draws the
       samples anew.

Offset at the park release
--------------------------

The failures below were met while the startup_mismatch row was brought back within 5% at tt. Each
figure comes from the startup_mismatch bench by signoff sim with ten samples at tt, on copies of the
extracted core of commit 7aa92ef with the change named, outside the repository, unless the row names
another run. A change that adds devices also changes the mismatch draws.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With lk forced to its settled value at the release, sample 1 still missed by 7.59%.
     - The park held in at vgnd, while the amplifier rests with in at vgnd plus its offset, 11.4 mV
       below vgnd in sample 1 and 11.8 mV in sample 9. At the release the Krummenacher pair had to
       move about 2.3 fC onto in, out dipped about 200 mV for 1.5 us, and the holder wound lk up by
       48 mV meanwhile.
     - While parked the amplifier drives in as a follower through M53 and M54, and out waits at
       vfbk, parted from the amplifier output by M96 and M97 until the release. Cf then holds the
       offset. With in parked at its own resting level in a copy of the deck, sample 1 gave 2.12%.
   * - At the release vbn_tail sat 7.5 mV and vbn_krum 5.2 mV above their settled values in sample 1,
       and they were still 3.3 mV and 1.2 mV high 9 us after enable.
     - The release moves each bias diode by several mV, and the bypasses opened on the same edge, so
       each line kept its parked value and followed its diode through a filter of tens of us.
     - The bypasses stay closed until about 1 us after park falls (0.97 us at tt), on a ramp that a
       starved inverter pulls down (M135a to M135h in bias_gen), and later about 2 us (next rows).
       With an ideal bypass edge 1 us after the release and in parked at its resting level, sample
       1 gave 0.57%. The late bypass alone left 7.74% in sample 1.
   * - With the follower park drawn and the bypasses opening 1 us after the release,
       ``signoff run signoff/cestot.toml`` gave 5.55% for early_hit_tot at ff, the 10 us hit long,
       and the startup bench at ff stopped on a settling that was not monotonic (6.5 us within 5%,
       7 us not).
     - The late park edge, about 170 ns after the release, kicks nref by 7 mV at ff as the boost
       dumps and the replica let go. The diodes, loaded by their filters while bypassed, took about
       2 us to recover, so vbn_krum was left 2.2 mV and vbn_tail 2.1 mV low at ff.
     - The ramp capacitor M135d is four times larger, so that the bypasses open about 2 us after
       the release (2.1, 2.4 and 1.9 us at tt, ss and ff in a scratch deck of the wake).
   * - Opening the bypasses then still left vbn_krum 1.0 mV and vbn_tail 0.9 mV low at ff.
     - Each bypass switch leaves about half its channel charge, some 0.3 fC, on the line's filter
       capacitor. An ideal bypass edge of 1 us in place of 5 ns halved the step.
     - M61 and M72 are W 0.84 um, each with a half-size dummy, M136a and M136b, that closes one
       inverter after the bypass opens. The same scratch deck then leaves vbn_krum 0.2 mV and
       vbn_tail 0.5 mV low at ff.
   * - With in and out tied together while parked and Cf on a plate of its own, two variants gave
       25.2% and 28.4%, with out below vth for up to 3.86 us.
     - out sat near 0.9 V while parked, so T3 was off, and in power-down its source node krum_tail
       had followed out up to 1.07 to 1.37 V. After the release it took about 1.2 us to come down,
       and T4 drew nothing from in meanwhile.
     - out stays at vfbk while parked, which keeps the Krummenacher pair balanced.
   * - As a follower the amplifier rang at about 25 MHz and 0.2 V at ss, and all ten samples at ss
       missed (27% to 100%), with out below vth for up to 6.97 us.
     - The amplifier is compensated for the feedback factor of Cf, about 0.05. As a follower its
       crossover moved above the folding pole.
     - M98 puts the 1.3 pF of M99 on the amplifier output while parked. One of ten samples at ss then
       missed (17.2%, lk 25.6 mV below its settled value), and tt and ff gave 3.78% and 3.53%.
   * - Holding the holder's tail off for 1.5 or 2.5 us after the release gave 5.31% and 35.6%, and out
       stayed below vth for up to 4.48 and 5.96 us.
     - With the holder off, a precharge error of lk drives out away and nothing brings it back.
     - Dropped.
   * - A second Krummenacher pair with a tail of 7 to 28 nA, on for a window after the release, gave
       7.2%, 9.76% and 45.2%, with out below vth for up to 6.46 us.
     - Its tail ramp fell within about 0.3 us, so the pair let go of out while it was high, the
       holder wound lk down, and the undershoot that followed armed the hold, which froze lk while
       out stayed below vth.
     - Dropped.
   * - With the follower switches drawn, ``signoff run signoff/csa_core.toml`` gave a charge gain of
       9.99 mV/ke- at ss against the limit of 10 (11.38 at tt).
     - The wiring of M53 and M54 puts 0.67 fF between in and the amplifier output, which adds to Cf.
     - Cf is W = L = 2.14 um, 10.49 fF, so that Cf and that wiring together match the former
       11.14 fF. The same run then gave 11.91, 10.43 and 13.78 mV/ke- at tt, ss and ff.

Rest margin and noise firing
----------------------------

The rest margin row (out minus vth at rest, at least 12.6 mV at 0 and 70 C with 0 and 1 nA) and the
noise firing row (a Rice estimate of at most 1 per second at 1 nA) are not met. Four attempts were
recorded, and each one that met both rows took a ToT INL row at ss past its 3% limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt, run
     - Rest margin, worst
     - Noise firing at ff
     - ToT INL at ss, code 0 and code 3
   * - T3 two units and T4 five, with the first-cut leakage loop (baseline, noise and tot benches
       of the noise work, schematic)
     - 14.3 mV
     - 93 /s
     - 2.52%, 2.59%
   * - The same with T4 of L 3.2 um and C2 6.5 um square (copies of the same benches)
     - 16.6 mV
     - 0.46 /s
     - 2.78%, 3.39%
   * - T3 two units and T4 five, with T1 and T2 in moderate inversion and Cleak 0.3 pF
       (``signoff run signoff/cestot.toml`` on commit 0cea6d2, schematic)
     - 20.0 mV
     - 1.3e-4 /s
     - 3.40%, 4.33%
   * - The same with vth 12.5 mV below vfbk in place of 16 mV (tot, tot_code3 and noise benches
       on commit 0cea6d2 with that bench reference)
     - 16.5 mV at ff, from the noise bench
     - 0.40 /s
     - 2.96%, 3.16%

The offset pair moves the threshold further from the resting output, and the smaller Cleak lets
lk drift further while T3 is off during a hit. Together they compress the ToT of small hits at ss.
The pair is back to one unit of T3 and two of T4, which keeps both INL rows met (2.97% and 2.84%
at ss in ``signoff run signoff/cestot.toml`` on commit 7aa07aa, schematic) and leaves out 10.0 mV
above vth at ff and 70 C with 1 nA.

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
   * - The startup bench cost about 10 core-minutes a corner.
     - It simulated all 20 hit times, and its settled hit came from a 52 us run.
     - The bench finds ready by bisection on the same grid, which takes settling to be monotonic and
       checks the grid point after the result. The settled ToT comes from an operating point. It
       simulates 5 to 7 hits, under 2 core-minutes a corner.
   * - The channel bench counted two hits of the tt run in the wrong bins after the T1 and T2 units
       changed.
     - The expected bins follow the typical ToT curve, which was still that of the earlier units,
       7 to 11 clocks longer.
     - The typical counts come from the tot bench at tt with the new units, 37 to 101 clocks.
   * - Loop counters in the bench control scripts were lost after the first analysis.
     - ngspice keeps a vector made after an analysis in that analysis's plot, so the next analysis
       hides it.
     - Every loop vector is made before the first analysis, in the constant plot.
   * - The leakage search of the noise bench read the diode current in steps of 0.24 uA.
     - The current of a 0 V source in series with the diode came out quantised, in single
       precision, beside the much larger currents of the channel.
     - The search reads the diode's own current (@d[id]) and stops its secant steps once the
       current no longer moves.
   * - The noise bench found no spectrum after the operating points of the leakage search.
     - ngspice numbers its plots across analyses, so the spectrum plot is not noise1 once other
       analyses have run.
     - The deck selects the spectrum with setplot previous, just after each .noise.
   * - The trim bench read a gain of 0.0003 mV/ke- for one of 30 samples at tt, which took the
       trimmed spread to 7.6e6 e- rms in the signoff run of commit e922d0f.
     - With vth at its nominal value the operating point failed for that draw, and ngspice's
       transient fallback stopped with the timer at 1.0 V, disc high and out at vss. The hits of
       the gain search fell inside that hold.
     - The deck holds the timer at vss during the operating point with .ic, its value in an awake
       channel. Every sample then converges without the fallback, and the spread is 52.8 e- rms
       (signoff sim, 30 samples at tt, extracted core).
   * - The fault check of ``signoff run signoff/cestot.toml`` on commit d31bf26 did not catch
       tests/faults/tail_base_units.patch. On the patched copy the model bench stopped with "the
       transistors gave no ToT at 15000 e-", so model_tot_25ke gave no value at any corner.
     - The bench's records on the transistors were sized for three times the design's ToT before
       each ToT grew by about a third. With the tail at a third of its current, the 15 ke- pulse
       outlasted its 4 us record.
     - The records of the 4, 15 and 25 ke- hits are 3, 5 and 7 us long. The model bench on a
       copy with the patch then gave model_tot_25ke 4.44, 4.48 and 4.44 us at tt, ss and ff against
       at most 2 us (signoff sim at each corner, extracted core).
   * - In CI on commit 38219e0 the bin bench stopped with "the model gave no disc pulse at
       1700 e-", so bin_bench gave no value and the bin_edge fault could catch nothing.
     - The model's defaults had taken the tt fit of the low-vt Krummenacher pair, whose threshold
       lies near 1.75 ke-, and the bench's charge sweep began at 1.7 ke-.
     - The sweep began at 2 ke-, which gave 22 clocks, below the shortest planned ToT of 24
       clocks. The bins bench then gave failures 0 (signoff sim at tt).
   * - With the earlier pair back on commit 30eb66f, the bin bench stopped with "a ToT of 24
       clocks lies outside the sweep" (make test).
     - The model's defaults went back to the tt fit of that pair, whose 2 ke- pulse lasts 30
       clocks.
     - The sweep begins at 1.7 ke- again, 22.4 clocks. The bins bench gives failures 0
       (``signoff run signoff/cestot.toml`` on commit e97930e).
   * - In the same CI run the tot_code3 bench at ff had not finished after 30 minutes, so
       tot_25ke_tail_code3 gave no value.
     - With the ToT points 0.75 ke- apart the bench makes 58 transient runs in place of 16, about
       22 minutes a corner alone and longer beside the other benches.
     - The two tot benches may take 60 minutes.

Layout of the amplifier core
----------------------------

Each failure below was met while layout/csa_core.tcl was built or brought to new sizes. The run that showed it is
named in the first column.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The match of ``signoff extract signoff/csa_core.toml csa_core`` found 78 pfet_01v8 in the
       layout against 32 in the schematic, and 138 nets against 44.
     - A via whose centre fell between two 5 nm grid points came out 0.255 um wide. Magic wrote no
       cut for it into the GDS, so most strips and gates were left open.
     - Every centre snaps to the grid before the via's size is applied.
   * - Magic's DRC gave 170 metal 1 spacing errors (met1.2) in the input pair.
     - For fingers shorter than 0.26 um the kit's generator puts the poly heads on alternate sides,
       so every second head sat 0.01 um from the m1 of the strips that leave on that side.
     - min_allc 0 keeps every head on the gate side. The poly spacing at the 0.54 um finger pitch is
       then 0.21 um, the minimum.
   * - The extraction gave 7.8 fF between in and out, 70% of Cf.
     - The in and out tracks were neighbours along the whole routing channel.
     - The in track takes the south edge of the channel and out the north edge, the groups on in sit
       south and those on out north. The extraction now gives 1.0 fF, of which 0.6 fF is what Magic
       extracts between the plates of the kit's bare MIM cell.
   * - After the channel was reordered the match found tail shorted to out.
     - The m3 drops of the capacitors had fixed columns that were not recorded, and a drop of tail
       took the same column.
     - Every drop records its column and its span before the next one is placed.
   * - Magic's DRC gave capm.11 and met3.3d errors at both capacitors.
     - The top plate's landing on m3 sat 0.6 um from the plate, inside the 1.34 um that a MIM keeps
       from unrelated m3.
     - The landing sits 1.8 um from the plate.
   * - With the extracted core, ``signoff sim signoff/cestot.toml startup --corner ss`` gave
       11.5 us against the 10 us limit (10.0 us on the schematic).
     - The park_n track ran beside lk, 10 fF between them, so the park release kicked the
       precharged lk. Each inner node of the T1 and T2 stacks also carried 5 fF of contacted strip
       and m1, which slowed its recovery after power-down.
     - park_n sits between vss and vdd tracks and lk between vpre and vfbk, and the inner nodes of
       a series stack are left as bare diffusion, 0.13 fF each. The same run then gave 7.0 us, and
       it gives 10.0 us with the final tracks.
   * - ``signoff sim signoff/cestot.toml gain --corner tt`` fell from 12.15 to 12.00 mV/ke- when
       the channel was reordered.
     - fold_ref had 10 fF to the vbp_src track and fold_in 2 fF, so the folding sources' bias
       followed one folding node.
     - Each folding node sits between a vdd and a vss track, which gave both 4.5 to 5 fF to vbp_src
       and 12.20 mV/ke- in the same run. The final layout gives 12.13 mV/ke-.
   * - With the tracks so reordered, ``signoff sim signoff/cestot.toml startup --corner ff`` gave
       12.5 us: out jumped 210 mV upward at the park release, which the same run with
       ``--schematic`` does not show, and disc rose just after the logic armed.
     - The park track ran beside krum_tail, 2.3 fF between them. krum_tail carries only the 12 nA
       Krummenacher tail, so the park edge pulled it down and T4 drew a burst of charge out of in.
     - park and park_n lie between supply tracks, south of krum_tail, which sees no park edge now,
       and the drops of in, fold_in and fold_ref keep two pitches from those of other nets. A
       scratch deck of the release at ff shows no jump, and in sees 0.25 fF from park and 0.23 fF
       from park_n.
   * - After that fix the same run still gave 12 us. The ToT of the early hits was 0.77 us at 3 us
       against 0.96 us settled, and came within 5% of it only at 12 us.
     - lk ran beside the vpre track and took 1.3 fF more from park_n than from park. Both step at
       the release, and lk kept a kick of 2 to 3 mV for microseconds, which moved the current of T1
       with it. A scratch deck without the wiring capacitance of lk gives the settled ToT at 4 us.
     - lk lies between a vss and a vdd track, and its drops keep two pitches from those of other
       nets, which leaves 3.0 fF to vpre, 1.6 fF to park and 2.1 fF to park_n. The same run gives
       5.5 us.
   * - ``make layout`` stopped with no free column for fold_in between 99.19 and 105.49 um, after
       the leakage mirror took its W 0.42 L 2 units.
     - The leakage mirror grew from 14 um to 57 um wide and pushed cleak and xm57 under xm6. Their
       lk drops took every column within two pitches that the fold_in drop of xm6 could use.
     - The leakage mirror sits at the east end of the south tier, which moves cleak and the park
       switches west, away from the cascodes.
   * - ``signoff run signoff/csa_core.toml`` gave 22 each of difftap.1_a and difftap.3 in the
       KLayout deck and 88 diff/tap.1, 66 diff/tap.3 and 22 poly.7 in Magic's, all at the inner
       nodes of the leakage mirror.
     - The bare diffusion that replaces the contacted strip of an inner node was drawn 0.06 um
       inside the gate width at each edge, from a gate centre that lies 2.5 nm off the grid for a
       pfet. At W 0.42 this left a notch beside every gate.
     - The bare diffusion takes the exact height of the generator's gate layer. The same run then
       passes DRC in both decks.
   * - The lk switch drawn as three fingers of L 0.15 um on one diffusion failed poly.2 and li.3.
     - At that pitch the gate heads sit 0.17 um apart.
     - XM57 and XM59 are separate groups.
   * - Strips with a single contact failed difftap.1_a, difftap.3, poly.7 and licon.5a in the pfet
       groups, and the same rules in XM59.
     - Erasing the contact also erased the diffusion under it, and in XM59 the script looked for
       the channel of an nfet_01v8 where an nfet_01v8_lvt draws nfetlvt.
     - The diffusion is repainted before the single cut, and the channel layer follows the device.
   * - The new end contacts failed m1.5.
     - The m1 pad lacked 0.06 um on two adjacent edges.
     - A 0.29 um square m1 pad.
   * - Facing rows failed via.1a_b, nwell.2a and m3.6.
     - The two rows' vias on their shared gate bar landed 5 nm apart, the pfet wells stopped short
       of the shared bar, and a local column came out with zero length.
     - The bar height snaps to the grid, each pfet row's well reaches past its gate bar, and a
       local column is at least 0.8 um long.
   * - in coupled 1.5 fF to krum_tail in the Krummenacher pair.
     - Their bars sat 0.4 um apart over 8.4 um, beside the strips' m1.
     - The pair's bars run in the order krum_tail, vss, T3's drain, in.
   * - in carried 14.6 fF and 1.09 fF to out.
     - 21 m3 drops crossed in's channel track at about 0.12 fF each.
     - in runs in a band of its own south of its groups, which no other drop crosses.
   * - With XM55 and XM56 on the south side, out crossed the channel four times, carried 45.7 fF,
       and the gain fell to 11.76 mV/ke- at tt and 10.14 at ss.
     - out's own wiring adds to the load, and in to out adds to Cf (removing 1.09 fF of it raised
       the gain at tt by 7.7%).
     - XM55 and XM56 are back north, across from Cf and the pair.
   * - vbp_src and vbn_tail carried 87 and 92 fF, which left them unsettled at the park release
       (the dip study on commit 6058fcb).
     - Each gate of the 48 and 46 fingers was contacted along its length, the bias nets ran on
       channel tracks, and the rows faced away from each other.
     - One contact for each gate, local columns for the bias gates, and facing rows on one gate
       bar: 49.5 and 46.0 fF. Magic puts about 0.78 fF on each W 0.5 um, L 3 um gate, about 37 fF
       for the fingers alone, so the 25 fF that the dip study aimed at was not reached.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first model gave its disc edge as a first-order lag of the comparator's decision. At
       the 65 ns trailing delay of the transistors the disc output crawled for 500 ns instead of
       switching, and with the lag moved onto the comparator's input ngspice stopped with a
       timestep too small on the hit.
     - A lag of the output makes a slow edge whose midpoint moves with the time constant, and a
       lag written as a time constant times ddt of the input gives OpenVAF an implicit equation
       that the hit's edge makes stiff.
     - The decision lags through an internal node written as ddt plus the error over the time
       constant, and a second node with a 1 ns time constant sharpens it into the disc edge. The
       delay is then the time constant times ln 2 at both edges.
   * - The model bench gave 4.88% at ss against the 5% limit (``signoff sim signoff/cestot.toml
       model --corner ss``), 0.9% at tt and 0.1% at ff.
     - The pair slope came from the rest shift with the ratio k fixed at 2, and the calibration
       matched the ToT slope but not the ToT itself, which came out 38 ns short at every charge.
     - The pair slope is fitted to the ToT at 25 ke- and the ratio k to the rest shift, so that
       both ends of the ToT curve and the shift are matched. The same run gives 2.5% at ss.
   * - The model bench with the tail base fault stopped with "the record ends before 6.09e-06 s"
       instead of printing a ToT.
     - The fault makes a 25 ke- ToT of 3 us, and the records ended at 4.5 us, before the recovery
       point 1.5 us after the pulse.
     - The transistor records end at 3, 4 and 6 us for 4, 15 and 25 ke-, the model's at 10 us,
       and each calibration step moves a parameter by a factor of two at most. The fault then
       gives a model ToT of 3.05 us at 25 ke- and 0.5% agreement at 15 ke-.
   * - At the ff_slow_passives crossing the ToT INL stayed at 3.17% on the extracted core
       (``make crossings`` on commit ff93066), against 3%.
     - The model bench at that crossing shows the curve set by the end of each pulse, where out
       comes within a few pair slopes of rest and the pair leaves its constant discharge, and a
       long hit reaches that point with T1 weakened by the droop of Cleak.
     - Not mended. On the schematic, where the design gives 3.51%, Cleak doubled gave 3.35% and
       3.29% with a 14 nA tail as well. An 18 nA tail gives 2.89% on the extracted core, but as
       the default it needs a finer tail step. The crossings document holds the runs.

Logic
-----

The figures of this section come from runs of the flow with the settings of the flow bench, on two
cores.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The flow on the logic of commit f10cfcf gave a setup slack of -4.28 ns at ss, 1.60 V and
       100 C after detailed placement, on 256 endpoints, and the repair after clock tree synthesis
       stalled near -3.8 ns.
     - One cycle held the 16 threshold comparators on tot_count, the choice of the highest bin
       reached, the 16-bit word select among the bins and the increment, 14.3 ns in all.
     - The bin select is registered on every clock. tot_count stops one clock before hit_valid
       rises, so the registered select belongs to the finished count and the readout test passes
       unchanged.
   * - With the select registered, the slack was -0.46 ns after detailed placement and -0.84 ns
       during the repair after global routing.
     - The platform's adder map built the 16-bit increment as a ripple of half adders, 4.4 ns at
       the slow corner.
     - The adder map is switched off in the flow's settings, so that abc builds the increment. The
       flow bench on commit 00d9921 then gave +0.79 ns of setup slack and +0.11 ns of hold slack.
   * - The routed block of that run, timed with the ss library at 1.60 V and -40 C, gave -1.28 ns
       of setup slack, while the flow's slow corner at 100 C gave +0.79 ns.
     - Below 1.7 V the cells are slower cold than hot, and the kit has no library at the
       specification's 1.7 V and 0 C. On the critical path the binary bin index reached the 256
       bin bits through 2.2 ns of buffers and two levels of 4-input multiplexers (3.1 ns).
     - The slow corner is the ss library at 1.60 V and -40 C, and the select is registered one-hot,
       so each of its 16 lines drives one word. The flow bench gives +0.97 ns of setup slack at
       the slow corner, and the same block timed at ss, 1.60 V and 100 C gives +2.05 ns.
