// SLOTA channel, behavioural: charge amplifier with its reset, pole-zero, CR-RC shaper with output
// pole, baseline holder and test-charge input
`include "disciplines.vams"

module slota_va(in, out, range, blh, cal, cal_en, iref, vdd, vss, core, hold);
    inout in, out, range, blh, cal, cal_en, iref, vdd, vss, core, hold;
    electrical in, out, range, blh, cal, cal_en, iref, vdd, vss, core, hold;
    electrical charge, fast, slow, limited, copy, x, amp, pole, control;

    // input
    parameter real vin = 1.25 from (0:inf);       // IN's operating point, V
    // Input conductance around vin, S. At 10 mS IN's voltage set the integrator's input with a
    // gain of about 3e5, and Newton took some 20 iterations a step at rest; 1 mS takes two and
    // still puts the input pole near 1 ns with a 1 pF detector.
    parameter real gin = 1e-3 from (0:inf);

    // charge amplifier
    parameter real gain_core = 4.7e12 from (0:inf);   // CORE step per coulomb (1/Cf), V/C
    parameter real tau_reset = 6e-6 from (0:inf);     // reset's decay, s
    parameter real tau_rise = 5e-9 from (0:inf);      // loop's rise, s
    parameter real tail = 0.0 from [0:1);             // share of the step that settles slowly
    parameter real tau_tail = 100e-9 from (0:inf);    // its time constant, s
    parameter real vtop = 100 from (0:inf);           // knee of the window's top, V above the zero-charge level
    parameter real knee = 4 from [1:inf);             // sharpness of the knee
    parameter real core_dc = 1.3;                     // CORE with no charge, V

    // follower, pole-zero and shaper, per range; the follower's gain and the pole-zero are
    // fitted with the differentiator loading FOL as in that range
    parameter real gain_fol_fast = 0.85 from (0:inf); // FOL over CORE
    parameter real residue_fast = 0.0 from (-1:1);    // reset decay left after the pole-zero
    parameter real tau_copy_fast = 100e-9 from (0:inf); // lag of the pole-zero's copy
    parameter real tau_d_fast = 113e-9 from (0:inf);
    parameter real tau_i_fast = 113e-9 from (0:inf);
    parameter real tau_o_fast = 113e-9 from (0:inf);
    parameter real gain_fast = 4.6 from (0:inf);      // AMP over the differentiator's output
    parameter real out_fast = 0.9;                    // OUT's baseline, no leakage, holder cut, V
    parameter real gain_fol_slow = 0.85 from (0:inf);
    parameter real residue_slow = 0.0 from (-1:1);
    parameter real tau_copy_slow = 100e-9 from (0:inf);
    parameter real tau_d_slow = 478e-9 from (0:inf);
    parameter real tau_i_slow = 478e-9 from (0:inf);
    parameter real tau_o_slow = 478e-9 from (0:inf);
    parameter real gain_slow = 4.7 from (0:inf);
    parameter real out_slow = 0.9;

    // OUT per current into SUM at DC, per range, Ohm
    parameter real ri_fast = 50e3 from (0:inf);
    parameter real ri_slow = 270e3 from (0:inf);

    // baseline holder: the hold node integrates the fast direction, exponential in the
    // transconductor's output and limited at cap, less the slow direction's constant sink
    parameter real ch = 15e-12 from (0:inf);          // hold capacitance, F
    parameter real sink_fast = 10e-9 from (0:inf);    // A
    parameter real sink_slow = 3.5e-9 from (0:inf);
    parameter real cap_fast = 400e-9 from (0:inf);    // the fast direction's limit, A
    parameter real cap_slow = 350e-9 from (0:inf);
    parameter real held_fast = 0.9;                   // OUT where the two directions balance, V
    parameter real held_slow = 0.9;
    parameter real swing_fast = 4 from (0:inf);       // e-folds over the transconductor's range
    parameter real swing_slow = 4 from (0:inf);
    parameter real width_fast = 2e-3 from (0:inf);    // OUT over that range, V
    parameter real width_slow = 2e-3 from (0:inf);
    // the fast direction's control follows OUT less the held level, no lower than -depth, down
    // within fall and back up no faster than rate, as the transconductor's output rails and
    // takes microseconds to come back
    parameter real depth_fast = 10e-3 from (0:inf);   // V
    parameter real depth_slow = 10e-3 from (0:inf);
    parameter real rate_fast = 2e3 from (0:inf);      // V/s
    parameter real rate_slow = 2e3 from (0:inf);
    parameter real fall = 100e-9 from (0:inf);        // s
    parameter real g_hold = 1e-6;                     // current into SUM per hold volt, S
    parameter real hold_zero = 0.7;                   // hold voltage with no current into SUM, V
    parameter real hold_park = 0.5;                   // preset while BLH is low, V
    parameter real r_park = 10e3 from (0:inf);        // the park switch, Ohm

    // test charge: CAL's steps reach IN through Cinj while CAL_EN is high
    parameter real cinj = 100e-15 from [0:inf);

    // pin decoding
    parameter real range_width = 0.02 from (0:inf);   // V, smooths the threshold at VDD/2
    parameter real rref = 100e3 from (0:inf);         // IREF's load, Ohm

    real iin, vcore, w, gain_fol, residue, tau_copy, tau_d, tau_i, tau_o, gain_shaper, base;
    real ri, sink, cap, held, swing, width, depth, rate, target, gap, rising;
    real on, enable, icorr, rise;

    analog begin
        // range: 0 is 250 ns, 1 is 1 us
        w = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / range_width));
        gain_fol = gain_fol_fast + w * (gain_fol_slow - gain_fol_fast);
        residue = residue_fast + w * (residue_slow - residue_fast);
        tau_copy = tau_copy_fast + w * (tau_copy_slow - tau_copy_fast);
        tau_d = tau_d_fast + w * (tau_d_slow - tau_d_fast);
        tau_i = tau_i_fast + w * (tau_i_slow - tau_i_fast);
        tau_o = tau_o_fast + w * (tau_o_slow - tau_o_fast);
        gain_shaper = gain_fast + w * (gain_slow - gain_fast);
        base = out_fast + w * (out_slow - out_fast);
        ri = ri_fast + w * (ri_slow - ri_fast);
        sink = sink_fast + w * (sink_slow - sink_fast);
        cap = cap_fast + w * (cap_slow - cap_fast);
        held = held_fast + w * (held_slow - held_fast);
        swing = swing_fast + w * (swing_slow - swing_fast);
        width = width_fast + w * (width_slow - width_fast);
        depth = depth_fast + w * (depth_slow - depth_fast);
        rate = rate_fast + w * (rate_slow - rate_fast);
        on = 0.5 * (1 + tanh((V(blh, vss) - 0.5 * V(vdd, vss)) / range_width));
        enable = 0.5 * (1 + tanh((V(cal_en, vss) - 0.5 * V(vdd, vss)) / range_width));

        // IN held near vin; iin is what the detector draws from it
        iin = gin * (vin - V(in, vss));
        I(in, vss) <+ -iin;
        I(in, vss) <+ -enable * cinj * ddt(V(cal, vss));
        I(iref, vss) <+ V(iref, vss) / rref;

        // integrator with the reset's decay: tau dv/dt + v = tau iin / Cf
        I(charge) <+ ddt(tau_reset * V(charge)) + V(charge) - tau_reset * gain_core * iin;

        // loop's rise, a fast pole and a slow settling share
        I(fast) <+ ddt(tau_rise * V(fast)) + V(fast) - V(charge);
        I(slow) <+ ddt(tau_tail * V(slow)) + V(slow) - V(fast);
        vcore = (1 - tail) * V(fast) + tail * V(slow);

        // soft limit at the top of the window
        I(limited) <+ V(limited) - vcore / pow(1 + pow(max(vcore, 0) / vtop, knee), 1 / knee);

        // CR with the pole-zero current: tau_d dvx/dt + vx = tau_d (G dv/dt + (1 - r) G v' / tau_reset),
        // v' being CORE through the copy's lag
        I(copy) <+ ddt(tau_copy * V(copy)) + V(copy) - V(limited);
        I(x) <+ ddt(tau_d * V(x)) + V(x) - tau_d * gain_fol * ddt(V(limited))
                - tau_d * (1 - residue) * gain_fol * V(copy) / tau_reset;

        // holder: fast direction from the supply, capped, against the constant sink; parked
        // at its preset with the correction cut while BLH is low
        // Where the curves are flat (below -depth, the exponential saturated, the slew at its
        // rate) they keep a slope of a hundredth of their small-signal one, and the hold node a
        // 1 TOhm leak, so that the operating point is unique and Newton reaches it from an OUT
        // far from the held level. Without them the operating point failed at fast_cold.
        target = max(V(out, vss) - held, -depth) + 0.01 * min(V(out, vss) - held + depth, 0);
        gap = target - V(control);
        I(control) <+ ddt(1e-6 * V(control))
                      - 1e-6 * (rate * (tanh(gap / width) + 0.01 * gap / width) + min(gap, 0) / fall);
        rising = exp(swing * tanh(V(control) / width)) / (1 / sink - 1 / cap);
        I(hold, vss) <+ ddt(ch * V(hold, vss))
                        - on * (1 / (1 / rising + 1 / cap) - sink + 0.01 * sink * V(control) / width)
                        + (1 - on) * (V(hold, vss) - hold_park) / r_park + 1e-12 * (V(hold, vss) - hold_zero);
        icorr = on * g_hold * (V(hold, vss) - hold_zero);

        // inverting integrator and output pole; the holder's current enters at SUM
        I(amp) <+ ddt(tau_i * V(amp)) + V(amp) + gain_shaper * V(x) + ri * icorr;
        I(pole) <+ ddt(tau_o * V(pole)) + V(pole) - V(amp);

        V(core, vss) <+ core_dc + V(limited);
        V(out, vss) <+ base + V(pole);
    end
endmodule
