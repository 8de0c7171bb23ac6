// SLOTA channel, behavioural: charge amplifier with its reset, pole-zero, CR-RC shaper with output pole
`include "disciplines.vams"

module slota_va(in, out, range, iref, vdd, vss, core);
    inout in, out, range, iref, vdd, vss, core;
    electrical in, out, range, iref, vdd, vss, core;
    electrical charge, fast, slow, limited, copy, x, amp, pole;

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
    parameter real gain_fol = 0.85 from (0:inf);      // follower, FOL over CORE
    parameter real core_dc = 1.3;                     // CORE with no charge, V
    parameter real residue = 0.0 from (-1:1);         // reset decay left after the pole-zero
    parameter real tau_copy = 100e-9 from (0:inf);    // lag of the pole-zero's copy of the reset current

    // shaper, per range
    parameter real tau_d_fast = 113e-9 from (0:inf);
    parameter real tau_i_fast = 113e-9 from (0:inf);
    parameter real tau_o_fast = 113e-9 from (0:inf);
    parameter real gain_fast = 4.6 from (0:inf);      // AMP over the differentiator's output
    parameter real out_fast = 0.9;                    // OUT's baseline, V
    parameter real tau_d_slow = 478e-9 from (0:inf);
    parameter real tau_i_slow = 478e-9 from (0:inf);
    parameter real tau_o_slow = 478e-9 from (0:inf);
    parameter real gain_slow = 4.7 from (0:inf);
    parameter real out_slow = 0.9;

    // RANGE decoding
    parameter real range_width = 0.02 from (0:inf);   // V, smooths the threshold at VDD/2
    parameter real rref = 100e3 from (0:inf);         // IREF's load, Ohm

    real iin, vcore, w, tau_d, tau_i, tau_o, gain_shaper, base;

    analog begin
        // range: 0 is 250 ns, 1 is 1 us
        w = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / range_width));
        tau_d = tau_d_fast + w * (tau_d_slow - tau_d_fast);
        tau_i = tau_i_fast + w * (tau_i_slow - tau_i_fast);
        tau_o = tau_o_fast + w * (tau_o_slow - tau_o_fast);
        gain_shaper = gain_fast + w * (gain_slow - gain_fast);
        base = out_fast + w * (out_slow - out_fast);

        // IN held near vin; iin is what the detector draws from it
        iin = gin * (vin - V(in, vss));
        I(in, vss) <+ -iin;
        I(iref, vss) <+ V(iref, vss) / rref;

        // integrator with the reset's decay: tau dv/dt + v = tau iin / Cf
        I(charge) <+ ddt(tau_reset * V(charge)) + V(charge) - tau_reset * gain_core * iin;

        // loop's rise, a fast pole and a slow settling share
        I(fast) <+ ddt(tau_rise * V(fast)) + V(fast) - V(charge);
        I(slow) <+ ddt(tau_tail * V(slow)) + V(slow) - V(fast);
        vcore = (1 - tail) * V(fast) + tail * V(slow);

        // soft limit at the top of the window
        I(limited) <+ V(limited) - vcore / pow(1 + pow(max(vcore, 0) / vtop, 4), 0.25);

        // CR with the pole-zero current: tau_d dvx/dt + vx = tau_d (G dv/dt + (1 - r) G v' / tau_reset),
        // v' being CORE through the copy's lag
        I(copy) <+ ddt(tau_copy * V(copy)) + V(copy) - V(limited);
        I(x) <+ ddt(tau_d * V(x)) + V(x) - tau_d * gain_fol * ddt(V(limited))
                - tau_d * (1 - residue) * gain_fol * V(copy) / tau_reset;

        // inverting integrator and output pole
        I(amp) <+ ddt(tau_i * V(amp)) + V(amp) + gain_shaper * V(x);
        I(pole) <+ ddt(tau_o * V(pole)) + V(pole) - V(amp);

        V(core, vss) <+ core_dc + V(limited);
        V(out, vss) <+ base + V(pole);
    end
endmodule
