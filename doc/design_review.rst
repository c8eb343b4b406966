Design review
=============

The plan of the channel was reviewed before design work against the specification and the plan
alone. Concrete cases were worked through it by reading and on small behavioural models, without
circuit simulation. A second reading of the plan added cases 11 to 13. Cases 14 and
later were found on the first circuits, by reading their netlists and running short decks. Each case below
held for the plan as written and was fixed in the plan or in the first circuits. The last column
names the bench or test that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With k = 2 the Krummenacher pair rests at I4 = 2 I3, so a pair of equal devices leaves out
       21 to 32 mV below vfbk, under a threshold 21 mV below vfbk. disc would stay high at rest and
       the ToT counter would saturate. Trim cannot recover it.
     - high
     - T4 is three units and T3 one, so the pair rests balanced with out at vfbk. vth is referred
       to the resting output.
     - baseline bench (out minus vth at rest), tot and startup benches (disc low before each hit)
   * - 2
     - The gain budget left out the charge that the Krummenacher pair removes before the peak
       (about 1.7 ke- of a 10 ke- hit), and the MIM corners alone move Cf from 9.1 to 13.4 fF.
       Peak over charge fell to 9.1 to 9.9 mV/ke- at ss.
     - high
     - Gain is the least-squares slope of peak against charge over 4 to 25 ke-. The plan held the
       OTA's open-loop gain near 135. The circuit showed that this leaves ss near 9 mV/ke-, so the OTA
       is a full folded cascode with an open-loop gain of several thousand (see Design failures).
     - gain bench at every corner
   * - 3
     - ENC referred to q/Cf understated the noise. Referred to the gain that the threshold sees, it
       came to 171 e- at tt and 190 e- at ff 70 C.
     - high
     - ENC is divided by the peak response to a 1 ke- hit in the same deck and corner. The OTA's
       white noise is held to about 20 nV/rtHz. The 120 e- goal is out of reach of this topology by
       estimate, because the Krummenacher branch alone gives about 115 e-.
     - noise bench at every corner
   * - 4
     - A same-size replica of T2 carrying nA could not slew Cleak in the 2 us park window, and
       parking out at vfbk split the pair evenly, leaving lk 8 to 11 mV off. Ready came 22 to 128 us
       after enable.
     - high
     - vpre comes from a replica of T2 scaled 256 times at T2's current density while park is high.
       boost ends 0.5 us before park.
     - startup bench at every corner, with lk against its target at the park release, and the
       startup_mismatch bench
   * - 5
     - trim and krum moved while the configuration register shifted, giving a spurious hit and a
       disturbed lk. boost was missing from the port lists.
     - high
     - The configuration register shifts only while enable is low. boost is a port of the logic and
       of cestot_afe.
     - logic readout test (trim and krum held while enable is high), channel bench (no extra count)
   * - 6
     - With Cleak 3 pF the ready time at ff 70 C with 1 nA came within 10% of the 10 us limit.
     - medium
     - Cleak is 2 pF in the plan. The circuit uses 0.3 pF, because the loop would settle too slowly
       with 2 pF. The first cut had 0.6 pF with T2 in weak inversion, and T2 now runs in moderate
       inversion (see Design failures).
     - startup bench at ff
   * - 7
     - Each hit moves lk by about 1.4 mV and shortens the following ToTs by 5% after 5 us. The
       channel bench's expected bins assumed isolated hits.
     - medium
     - Channel hits are 20 us apart. On the model fitted at tt a second 25 ke- hit is 3.7% short
       5 us after the first and 0.01% short 20 us after it (`make pileup` on commit c0d1edc).
     - channel bench; the model's pile-up record in the model document
   * - 8
     - At ss a 21 mV threshold is 1.9 ke-, so a 4 ke- hit does not fully switch the pair and the INL
       reached 2.6% before any discriminator walk.
     - medium
     - vth sits 16 mV below the resting output (1.2 ke- at the typical gain). The fix of case 14
       later moved the resting output about 10 mV above vfbk, with vth still 16 mV below vfbk.
     - tot bench at every corner, with the disc delay at 4 and 25 ke-
   * - 9
     - The start-up bench put hits at 1 and 2 us, inside the park window where disc cannot fire, and
       a failed measure kept an earlier run's value.
     - medium
     - Hits on a grid from 2.5 to 12 us at 0.5 us steps, from its first point after the logic arms,
       searched by bisection from the settled ToT of an operating point. A hit without a ToT never qualifies, and ready_us reads 12.5 when the hit at
       12 us does not.
     - startup bench and the ready and search tests of the ToT script
   * - 10
     - The trailing edge crosses the threshold at about 0.1 mV/ns, so 1.4 mV of noise gives about
       13 ns rms of ToT jitter and can re-trigger a discriminator without hysteresis.
     - low
     - disc has a few mV of hysteresis.
     - tot bench (jitter estimate)
   * - 11
     - The lowest Krummenacher tail code gave 8 nA, which a cleared register also selects. With 1 nA
       of leakage the leakage loop's time constant came to 9 to 12 us, so the channel would be ready
       12 to 15 us after enable. The budget covered only the default 12 nA.
     - high
     - The tail is 2 nA times (6 + code), that is 12, 14, 16 or 18 nA, with code 0 the default. The
       replica current for vpre follows the code.
     - tot_code3 and startup_code3 benches beside tot and startup, at every corner
   * - 12
     - rd_shift was not restricted to enable low. A hit ending during a readout would increment a word
       holding shifted bits of other bins, and the state of the bins after a readout was undefined.
     - high
     - rd_shift is accepted only while enable is low and no count is pending. Zeros shift in, so a
       full readout clears the bins, and the first accepted shift clears overflow.
     - logic readout test: two bursts with two readouts, rd_shift ignored while enabled
   * - 13
     - A replica of T2 scaled 250 times at the same current density has about 25,000 um2 of gate,
       about 50 pF on vpre, which cannot settle in the 2 us park window.
     - high
     - T2 and the replica are built from one unit PMOS (W 0.42 um, L 2 um): T2 is 16 units in series
       and the replica 16 in parallel, 13 um2 each. Units of W 16 um, L 0.3 um came first, and their
       inner nodes settled too slowly after the release and their precharge did not hold over
       mismatch (see Design failures).
     - startup bench at every corner, startup_mismatch bench over ten samples at tt and ss
   * - 14
     - The precharge of lk is open loop. Over eight mismatch seeds at tt, lk at the park release
       ran from -7.2 to +11.1 mV off its settled value (-1.4 mV without mismatch). One seed gave a
       hit 7.5 us after enable 10% short of its settled ToT, and another had disc high after
       arming until 7.28 us.
     - high
     - T1, T2 and the replica are built from units of W 0.42 um, L 2 um in moderate inversion, so a
       mV of lk moves the T1 current less, and Cleak is 0.3 pF (see Design failures).
     - startup_mismatch bench, ten samples at tt and at ss: a 15 ke- hit 9 us after enable within
       5% of the same sample's settled ToT
   * - 15
     - ENC was 194.5, 184.7 and 215.4 e- rms at tt, ss and ff against 180. The Krummenacher tail
       (one W 1 um, L 4 um device in weak inversion) gave 21.6% of the output noise power at tt, the
       T1 stack 14.9%, and the noise bench's leakage was an ideal source without shot noise.
     - high
     - The tail and its diode are stacks of eight short units, T1 runs in moderate inversion, and
       the noise bench draws its leakage from a kit diode and takes the worse of 0 and 1 nA. The
       limit is still missed at tt and ff (see the pending list and Design failures).
     - noise bench at every corner, with the per-device table in the noise document
   * - 16
     - With vth 16 mV below vfbk and T4 twice T3, out rested only 4 to 6 mV above vth at 70 C with
       1 nA. Against 2.3 to 2.9 mV rms of output noise and a zero-crossing rate near 17 MHz, disc
       would fire on noise thousands of times a second at rest.
     - high
     - Not fixed. An offset pair (T3 two units, T4 five) met the rest margin and the firing rate,
       but with the later leakage loop it took the ToT INL at ss to 3.40% (4.33% with tail code 3).
       The pair is back to one unit of T3 and two of T4, and both rows stand on the pending list
       with their attempts (see Design failures).
     - baseline bench (rest_margin at 0 and 70 C), noise bench (noise_firing), leak_step bench
       (no disc pulse over leakage ramps of 1 nA in 10 us), tot and tot_code3 benches at ss
   * - 17
     - enable went straight into the configuration, wake and ToT flops. An enable edge near a clock
       edge could leave pd, boost and park inconsistent for a cycle or drop a configuration bit.
     - medium
     - A two-flop synchroniser takes enable, and the wake sequence, the configuration register, the
       ToT counter and the readout gate all use its output. pd falls on the third clock after enable.
     - logic readout test, with enable raised and dropped at seven phases against the clock (from
       0 to 9.99 ns after a rising edge). A zero-delay simulation cannot show metastability itself,
       so the test checks the latency of 2 to 4 clocks and that pd, boost and park stay consistent
       on every edge. The logic before the fix fails it.
   * - 18
     - disc went high at the park release and stayed high until 3.07 us after enable at tt and
       4.98 us at ss, past the logic's arming, so every hit before 5 us at ss was spoilt. ss start-up
       sat on 10.0 us and the analog power on 24.5 of 25 uW.
     - high
     - The cause was the replica in bias_gen, switched off on the fast park edge, which kicked pbias
       and nref. Its legs now open on a late park edge about 170 ns after the lk switch, with their
       gates isolated from pbias. With the extracted core and mismatch a smaller dip remained in
       3 of 20 samples, so the logic now blanks disc until 300 clocks after park falls.
     - startup and startup_code3 benches at every corner, held to 9 us by two rows of the
       project, power bench at tt
   * - 19
     - The injector was never driven, because every bench parked it. Its capacitor was sized by the
       symbol's area formula and came to 7.09 fF in the model at tt, 3.2% below 7.32 fF.
     - medium
     - The MIM is 1.76 um square, 7.30 fF at tt in the model with its edge term.
     - injector bench at every corner: the 4 and 25 ke- test pulses against sensor hits of the same
       charge in the same deck, within 3% of the step times the capacitance measured there
   * - 20
     - At the ff_slow_passives crossing (fast transistors at 70 C, high capacitors) the ToT INL
       came to 3.17% on the extracted core, against 3%.
     - medium
     - Not fixed. Cleak doubled and a 14 nA tail gained 0.2% on the schematic; the 18 nA tail of
       code 3 meets the limit with 2.89%, but as the default it needs a finer tail step so that
       code 3 keeps its ToT above 0.6 us. The row stands on the pending list with its attempts
       (see the crossings document).
     - `make crossings` (tot at the three crossings), and the model bench at the crossing
   * - 21
     - ENC at ff was 196.5 e- rms on the extracted core against 180, and with 1 nA the channel
       fired on its own noise, out resting 10.0 mV above vth against 2.40 mV rms.
     - high
     - The Krummenacher pair is 1:1 with T3 draining to vdd, T1 is one sixteen-unit stack, T2 is
       gone, and the five bias lines into csa_core are filtered by pseudo-resistors that a switch
       bypasses while park is high. The holder keeps out at vfbk, so vth sits 16 mV below the
       rest at every leakage.
     - noise bench at every corner (enc, noise_firing), baseline bench (rest_margin)
   * - 22
     - With 1 nA the ToT at tt grew by about 24% at 4 ke- and 11% at 25 ke-, and a 15 ke- hit moved
       one bin up, because the pair took part of the leakage and lk drooped along a hit.
     - high
     - The holder integrates out against vfbk onto lk, and while disc is high, for at most 12 us,
       its input is switched to vfbk so that lk keeps its charge.
     - tot bench at every corner (tot_leakage row of the project, 3% at most), tot_inl at 0 and
       1 nA
   * - 23
     - The disc blanking after the park release stood at 300 clocks for a dip of out whose cause was
       unknown.
     - medium
     - The dip came from the wiring of vbp_src and vbn_tail, unsettled at the release, and from the
       precharge of lk. The redrawn core carries half the wiring and bias_gen holds the lines on
       their diodes until park falls. The precharge error remains over mismatch, up to 42 mV at tt,
       and out lies below vth for up to 3.35 us after the release (ss, ten samples), so the
       blanking is 400 clocks after park falls.
     - startup_mismatch bench (its samples run at tt), with the release_settle row of the project
   * - 24
     - After the hold was added, the trim bench took the highest vth at which disc was low. A
       firing with no hit lets out drift until disc falls, so the bench could not find the trip
       point of four samples.
     - medium
     - The trim bench takes vth at the first rising edge of disc.
     - trim bench, 30 samples at tt
   * - 25
     - A bias generator sample that put vbn_tail 23 mV high left the OTA tail above the two
       folding sources together, and the amplifier latched with both cascodes off.
     - high
     - The tail is 40 units, 6.3 uA against 9.4 uA of folding current.
     - trim bench (charge gain of each of 30 samples at tt), startup_mismatch bench
   * - 26
     - After the park release at ss, out fell up to 150 mV below vth while the amplifier recovered,
       and the holder wound lk up on it by 77 mV. lk then took longer than the 7 us to the first
       hit to settle, and three of ten samples missed their settled ToT by up to 16.5%.
     - high
     - The park held in at vgnd rather than at its resting level. The amplifier is now parked as
       a follower on in with out at vfbk, so that Cf holds its offset, and the bias bypasses stay
       closed about 2 us after the release.
     - startup_mismatch bench, whose samples run at tt; ss and ff only by signoff sim
   * - 27
     - A hit before the hold's enable, up to 10 us after enable, was not held and left the 10 us
       hit 22% short.
     - high
     - The hold is armed once disc has stayed low for 1 us.
     - early_hits bench
   * - 28
     - A hit held across the opening of the bias bypasses left vbn_krum low and the 10 us hit up to
       9.5% long.
     - high
     - The hold timer's gates sit on the unfiltered Krummenacher diode, vbn_timer.
     - bypass_hits bench
   * - 29
     - A 4 ke- hit peaked within the pair's steering range, so the ToT INL at ss_hot reached 3.46%
       once taken in 0.75 ke- steps.
     - medium
     - None kept. The low-vt pair that met it cost the start-up row (case 30), so the row stands
       pending.
     - tot bench, crossings
   * - 30
     - With the low-vt pair, a 25 ke- hit before the hold's arming left the 10 us hit 11.8% short
       at tt.
     - high
     - The earlier pair is back.
     - release_hits bench at tt and the crossings
