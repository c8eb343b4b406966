`include "disciplines.vams"
`include "constants.vams"

module cestot_afe_model(in, vgnd, vfbk, vth, out, disc, vdd, vss);
    inout in, vgnd, vfbk, vth, out, disc, vdd, vss;
    electrical in, vgnd, vfbk, vth, out, disc, vdd, vss;

    // feedback node excursion x, amplifier output excursion y and its lag p at the pair, T1
    // current s in nA, comparator decision u, disc state d, hold timer w and hold h, the last four
    // from 0 to 1
    electrical x, y, p, s, u, d, w, h;

    // amplifier
    parameter real cf_eff = 12.31e-15 from (0:inf);       // F, electron charge over the charge gain
    parameter real tau_rise = 36e-9 from (0:inf);         // s, output follows the feedback node
    parameter real g_in = 1e-3 from (0:inf);              // S, virtual ground at in
    parameter real rest_offset = 1.06e-3;                 // V, out minus vfbk at rest
    parameter real swing = 0.75 from (0:inf);             // V, largest fall of out, down to 0.35 V
    parameter real v_clip = 20e-3 from (0:inf);           // V, knee of the output clip

    // krummenacher pair and leakage loop
    parameter real i_dis = 3.00e-9 from (0:inf);          // A, discharge current, the reference I_K/2
    parameter real v_pair = 39.4e-3 from (0:inf);         // V, pair slope, n UT
    parameter real tau_pair = 110e-9 from (0:inf);        // s, lag of the pair's split behind out
    parameter real tau_loop = 2.18e-6 from (0:inf);       // s, Cleak over the T1 transconductance
    parameter real loop_gain = 100 from (0:inf);          // dc gain of the loop, from the conductances on lk
    parameter real t_hold = 12e-6 from (0:inf);           // s, longest hold after a rising disc edge
    parameter real t_rearm = 10e-9 from (0:inf);          // s, the hold timer's return to rest after disc falls

    // discriminator
    parameter real disc_offset = -0.2e-3;                 // V, trip point minus vth, middle of the hysteresis
    parameter real hysteresis = 4.3e-3 from [0:inf);      // V, between the two trip points
    parameter real tau_disc_on = 47e-9 from (0:inf);      // s, delay of the rising edge over ln 2
    parameter real tau_disc_off = 101e-9 from (0:inf);    // s, delay of the falling edge over ln 2
    parameter real tau_edge = 1e-9 from (0:inf);          // s, disc output edge
    parameter real v_sharp = 0.1e-3 from (0:inf);         // V, comparator input that switches disc

    real i_sig, i_tail, share, i_three, hold, drive, target, tau_disc, current_unit, time_unit;

    analog begin
        current_unit = 1e-9;
        time_unit = 1e-9;

        // in held at vgnd, and its current taken as the signal
        i_sig = g_in * V(in, vgnd);
        I(in, vss) <+ i_sig;

        // balanced pair: T4 takes share of the tail, one half at rest. The split follows out
        // only as fast as the tail node between T3 and T4 can move on the tail's few nA.
        I(p) <+ ddt(tau_pair * V(p)) + V(p) - V(y);
        i_tail = 2 * i_dis;
        share = 1 / (1 + exp(-V(p) / v_pair));
        i_three = i_tail * (1 - share);

        // charge on the feedback capacitor: the hit adds, T1 adds, T4 removes
        I(x) <+ ddt(cf_eff * V(x)) - i_sig - V(s) * current_unit + i_tail * share;

        // the rising edge of disc lifts the timer by one, which runs down to the hold's end at
        // one half in t_hold and is cleared when disc falls, as the transistors hold it at vss
        // while disc is low; it rests near 0.1, where the fall and the return balance. The
        // holder leaves lk while disc is high and the timer runs.
        I(w) <+ time_unit * (ddt(V(w)) - ddt(V(d)) + 0.6 * tanh(V(w) / 0.02) / t_hold
            - 0.02 * ln(1 + exp(-V(w) / 0.02)) / t_rearm);
        // the hold follows its gate with the disc edge's time constant; taken straight from d it
        // stalled the time step at the largest hits
        I(h) <+ ddt(tau_edge * V(h)) + V(h) - V(d) * 0.5 * (1 + tanh((V(w) - 0.5) / 0.05));
        hold = V(h);

        // the holder integrates out against vfbk onto lk, which T3's current against I_dis stands
        // for, and T1 follows lk; the loop's finite dc gain leaves 0.2 mV of rest shift per nA at
        // 100, and without it the time step stalled at the largest hits. The hold freezes lk, as
        // the holder's input switch does on the transistors.
        I(s) <+ ddt(tau_loop * V(s)) + (V(s) - i_dis / current_unit) / loop_gain
            - (1 - hold) * (i_three - i_dis) / current_unit;

        // output
        I(y) <+ ddt(tau_rise * V(y)) + V(y) - V(x);
        // the cascoded output clips near 0.35 V, while the charge state runs on
        V(out) <+ V(vfbk) + rest_offset + v_clip * ln(exp(-V(y) / v_clip) + exp(-swing / v_clip));

        // the comparator decides at once and its delay follows as a lag, the on or off time
        // constant by the direction it moves in, sharpened into the disc edge
        drive = V(vth) + disc_offset - V(out) + hysteresis * (V(d) - 0.5);
        target = 0.5 * (1 + tanh(drive / v_sharp));
        tau_disc = tau_disc_off + (tau_disc_on - tau_disc_off) * 0.5 * (1 + tanh((target - V(u)) / 0.05));
        I(u) <+ time_unit * (ddt(V(u)) + (V(u) - target) / tau_disc);
        I(d) <+ ddt(tau_edge * V(d)) + V(d) - 0.5 * (1 + tanh((V(u) - 0.5) / 0.02));
        V(disc, vss) <+ V(d) * V(vdd, vss);
    end
endmodule
