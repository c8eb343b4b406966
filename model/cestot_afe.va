`include "disciplines.vams"
`include "constants.vams"

module cestot_afe_model(in, vgnd, vfbk, vth, out, disc, vdd, vss);
    inout in, vgnd, vfbk, vth, out, disc, vdd, vss;
    electrical in, vgnd, vfbk, vth, out, disc, vdd, vss;

    // feedback node excursion x, amplifier output excursion y, T2 current s,
    // comparator decision u and disc state d, both from 0 to 1
    electrical x, y, s, u, d;

    // amplifier
    parameter real cf_eff = 12.7e-15 from (0:inf);        // F, electron charge over the charge gain
    parameter real tau_rise = 32e-9 from (0:inf);         // s, output follows the feedback node
    parameter real g_in = 1e-3 from (0:inf);              // S, virtual ground at in
    parameter real rest_offset = 0.0;                     // V, out minus vfbk at rest without leakage
    parameter real swing = 0.75 from (0:inf);             // V, largest fall of out, down to 0.35 V
    parameter real v_clip = 20e-3 from (0:inf);           // V, knee of the output clip

    // krummenacher pair
    parameter real i_dis = 4e-9 from (0:inf);             // A, discharge current, I_K/(1 + k)
    parameter real tail_ratio = 2 from (0:inf);           // k = T4:T3 = T1:T2
    parameter real v_pair = 40e-3 from (0:inf);           // V, pair slope, n UT
    parameter real tau_loop = 10e-6 from (0:inf);         // s, T2 current follows T3 through Cleak

    // discriminator
    parameter real disc_offset = 0.0;                     // V, trip point minus vth, middle of the hysteresis
    parameter real hysteresis = 2e-3 from [0:inf);        // V, between the two trip points
    parameter real tau_disc_on = 30e-9 from (0:inf);      // s, delay of the rising edge over ln 2
    parameter real tau_disc_off = 30e-9 from (0:inf);     // s, delay of the falling edge over ln 2
    parameter real tau_edge = 1e-9 from (0:inf);          // s, disc output edge
    parameter real v_sharp = 0.1e-3 from (0:inf);         // V, comparator input that switches disc

    real i_sig, i_tail, share, i_three, drive, target, tau_disc, current_unit, time_unit;

    analog begin
        current_unit = 1e-9;
        time_unit = 1e-9;

        // in held at vgnd, and its current taken as the signal
        i_sig = g_in * V(in, vgnd);
        I(in, vss) <+ i_sig;

        // pair: T4 takes share of the tail, k/(1 + k) at rest
        i_tail = (1 + tail_ratio) * i_dis;
        share = 1 / (1 + exp(-V(y) / v_pair) / tail_ratio);
        i_three = i_tail * (1 - share);

        // charge on the feedback capacitor: the hit adds, T1 (k s) adds, T4 removes
        I(x) <+ ddt(cf_eff * V(x)) - i_sig - tail_ratio * V(s) * current_unit + i_tail * share;

        // T2 follows T3, held in volts per nA
        I(s) <+ ddt(tau_loop * V(s)) + V(s) - i_three / current_unit;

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
