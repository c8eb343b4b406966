Verilog-A model
===============

model/cestot_afe.va describes the amplifier and the discriminator of the channel by the equations
of the plan, in continuous time, for OpenVAF. It serves the records that are too long for the
transistors (the full ToT curve and the pile-up study) and the bin bench of the logic. Its
parameters are fitted at each corner to the transistors of the same corner by the model bench, so
that a change in the circuit moves the model with it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - in
     - amplifier input, held at vgnd; the current into it is the signal
   * - vgnd
     - reference of the input
   * - vfbk
     - output level at rest, as on the transistors
   * - vth
     - discriminator threshold
   * - out
     - amplifier output
   * - disc
     - discriminator output, vdd while out is below the threshold
   * - vdd, vss
     - supplies, which set the disc levels

Equations
---------

The input is a virtual ground, i_sig = g_in (V(in) - V(vgnd)). The charge on the feedback
capacitor, as the excursion x of the feedback node, follows

    C_f dx/dt = i_sig + s - 2 I_dis f(p)

where y is the output excursion, s the current of T1, and f the share of the Krummenacher tail
that T4 takes:

    f(p) = 1 / (1 + exp(-p / v_pair)),    tau_pair dp/dt = y - p

At rest f is one half and T1 returns the tail's half, I_dis. During a large hit f is 1 and the
feedback node discharges at I_dis. The split follows the output through the lag p, because the
tail node between T3 and T4 moves on a tail of a few nA. Without the lag the fit made the pair's
slope 61 to 66 mV, twice n UT, and the model bent more than the transistors (6.89% at 15 ke- at
ss). The output follows the feedback node with the amplifier's rise time,
tau_rise dy/dt = x - y, and out = vfbk + rest_offset - y, clipped softly 0.75 V below vfbk.

The holder integrates out against vfbk onto lk. In the model the current of T3 against I_dis
stands for its input, which is the same error for small excursions, and the loop has the finite
dc gain A of the conductances on lk:

    tau_loop ds/dt = (1 - h) (2 I_dis (1 - f(p)) - I_dis) - (s - I_dis) / A

The hold h freezes the loop. It follows disc while a timer w runs: the rising edge of disc lifts
w by one, w runs down to one half in t_hold and is cleared within t_rearm once disc falls, and
h = d while w is above one half. The model has no park input, so it leaves out the wake-up, in
which the transistors arm the hold about 1 us after the release transient and cut each hold short
until the holder has settled. Leakage moves s by its own current, which leaves y at rest
v_pair/A of a volt per nA away, 0.2 mV at A = 100.

The discriminator decides at once with its hysteresis h_d,

    drive = vth + disc_offset - out + h_d (d - 1/2)

and its decision u follows the sigmoid of drive with the time constant tau_disc_on while it rises
and tau_disc_off while it falls. A second node sharpens u into the disc edge d in 1 ns, so each
edge comes ln 2 times its time constant after out crosses a trip point. The model uses no event,
timer or delay function, which OpenVAF compiles but does not run correctly.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Parameter
     - Unit
     - Fitted to, on the transistors of the same corner
   * - cf_eff
     - F
     - the slope of the peak excursion between 4 and 25 ke-
   * - tau_rise
     - s
     - the 10 to 90% fall of out at 25 ke-
   * - rest_offset
     - V
     - out minus vfbk at rest, from the operating point at 0 nA
   * - i_dis
     - A
     - the ToT slope between 4 and 25 ke-
   * - v_pair
     - V
     - the ToT at 25 ke-
   * - tau_pair
     - s
     - not fitted: 110 ns at every corner. A fit to the time of the 4 ke- peak diverged, 150 ns
       left the model 4.2 to 4.6% off at 15 ke-, and 200 and 300 ns did not converge at ss.
   * - tau_loop
     - s
     - the time for out to come half way back after a 0.2 nA step of leakage
   * - loop_gain, t_hold, t_rearm
     - 1, s, s
     - not fitted: 100, 12 us and 10 ns, the hold timer of the transistors, which holds the timer
       at vss while disc is low
   * - disc_offset, hysteresis
     - V
     - the trip points of the discriminator alone, with its bias and trim, on a 2 mV/us ramp
   * - tau_disc_on, tau_disc_off
     - s
     - the delays of the disc edges after out crosses the trip points, at 25 ke-

The defaults in the source are the fitted typical values, which the bin bench uses.

The model bench
---------------

bench/model.tcl is a command bench that lists the five leaves and simulates them through the
header and netlist that signoff gives for the corner: the whole analog channel at rest at 0 and
1 nA, after a 0.2 nA step of leakage and with isolated hits of 4, 15 and 25 ke-, and the discriminator alone with bias_gen and
trim_dac on a slow ramp. The 15 ke- hit is kept out of the fit. The bench compiles the model,
sets each parameter from its figure, and then moves the seven that interact (cf_eff, i_dis,
v_pair, tau_rise, tau_loop and the two disc time constants) by fixed-point steps for 40
rounds, each step limited to a factor of two. It prints calibration_residual_pct, the largest remaining error of a
fitted figure, and then the model's ToT at 15 ke- against the transistors' as
tot_15ke_error_pct, the figure of the model_agreement row. The model's ToT at 4 and 25 ke- and its
INL over 4 to 25 ke- in 3 ke- steps are figures of the model, and model_tot_25ke holds the ToT at
25 ke- within the specification's range so that a fault in the circuit shows on the model. The
parameters are written to model_parameters.spice in the run folder, from which the records below
take them. The bench takes about 70 core-seconds a corner.

.. list-table:: Model bench of ``signoff run signoff/cestot.toml`` on commit e97930e, amplifier core extracted
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Unit
   * - ToT at 15 ke-, transistors
     - 1.061
     - 1.083
     - 1.048
     - us
   * - ToT at 15 ke-, model
     - 1.019
     - 1.042
     - 1.006
     - us
   * - model against transistors at 15 ke- (limit 5%)
     - 3.98
     - 3.81
     - 3.93
     - %
   * - ToT at 4 ke-, transistors and model
     - 0.5052, 0.5052
     - 0.5071, 0.507
     - 0.5074, 0.5079
     - us
   * - ToT at 25 ke-, transistors and model
     - 1.524, 1.524
     - 1.541, 1.541
     - 1.514, 1.515
     - us
   * - model INL, 4 to 25 ke- in 3 ke- steps
     - 0.819
     - 0.801
     - 1.03
     - % FS
   * - calibration residual
     - 0.00161
     - 0.00241
     - 0.459
     - %
   * - cf_eff
     - 12.31
     - 14.3
     - 10.47
     - fF
   * - tau_rise
     - 35.98
     - 30.31
     - 42.54
     - ns
   * - rest_offset
     - 1.06
     - 1.07
     - 1.13
     - mV
   * - i_dis
     - 2.998
     - 3.015
     - 2.985
     - nA
   * - v_pair
     - 39.35
     - 37.44
     - 42.34
     - mV
   * - tau_pair (not fitted)
     - 110
     - 110
     - 110
     - ns
   * - tau_loop
     - 2.177
     - 1.893
     - 2.552
     - us
   * - disc_offset, hysteresis
     - -0.2044, 4.294
     - 0.4292, 4.057
     - -0.8091, 4.582
     - mV
   * - tau_disc_on, tau_disc_off
     - 46.52, 101.4
     - 47.96, 108.3
     - 46.49, 97.22
     - ns
   * - rest shift 0 to 1 nA, transistors
     - 0.36
     - 0.4
     - 0.34
     - mV

With the lag, the fitted pair slope comes to about 40 mV, near n UT. The model stays within the
limit at every corner.

Records
-------

The records below were taken on commit c0d1edc, before the holder, the hold and the pair's lag,
and describe that model. They have not been rerun on the present one.

`make model-curve` runs the model bench at tt, ss and ff and then the model alone from 4 to 25 ke-
in 0.5 ke- steps at each corner (doc/tot_curve_model.png). `make pileup` runs two equal hits
0.5 to 20 us apart at 4, 15 and 25 ke- on the tt parameters and gives the ToT error of the second
hit against the same hit alone (doc/pileup.png). A second hit that arrives while disc is still
high from the first merges with it and has no ToT of its own.

.. list-table:: Model records, ``make model-curve pileup`` on commit c0d1edc
   :header-rows: 1
   :widths: 40 20 20 20

   * - Record
     - tt
     - ss
     - ff
   * - ToT at 4 ke- and 25 ke-
     - 0.347, 1.088 us
     - 0.319, 1.088 us
     - 0.365, 1.087 us
   * - INL over 43 points, 4 to 25 ke-
     - 1.85%
     - 5.64%
     - 0.92%

.. list-table:: Pile-up at tt, ToT error of the second of two equal hits
   :header-rows: 1
   :widths: 16 28 28 28

   * - Spacing
     - 4 ke-
     - 15 ke-
     - 25 ke-
   * - 0.5 us
     - -7.45%
     - merged
     - merged
   * - 1 us
     - -7.20%
     - -13.70%
     - merged
   * - 2 us
     - -4.64%
     - -8.67%
     - -12.77%
   * - 3 us
     - -3.08%
     - -5.71%
     - -8.53%
   * - 5 us
     - -1.29%
     - -2.49%
     - -3.67%
   * - 10 us
     - -0.26%
     - -0.26%
     - -0.41%
   * - 20 us
     - 0.00%
     - 0.00%
     - -0.01%

The second hit is always short, because the first one left T1 weak and out above its rest. At
the 20 us spacing of the channel bench the error is below 0.01%. The record keeps every spacing of
the run (0.5, 1, 1.5, 2, 3, 4, 5, 7, 10, 15 and 20 us) in build/records/pileup.dat.

.. image:: tot_curve_model.png

.. image:: pileup.png
