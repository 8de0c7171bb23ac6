Design review
=============

The plan was read by reviewers who had no part in it, working by hand from the specification,
the plan and the kit's model files. Each finding below gives the case that failed, how serious it
was, what the design does about it and which bench or run covers it. Findings 1 to 11 come from
the first review of the plan. R2-1 and R2-2 are the two cases of a second review that held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a standard-Vt input device IN idles near 0.5 V at slow_cold, and a standard PMOS
       reset would need its gate below VSS, so Rf runs away and the leakage rails the CSA.
     - serious
     - M1, the reset stack, its pole-zero copy and the replica are lvt PMOS with wells on the
       CORE side. Cf and the reset close the loop from CORE with no level shift.
     - op bench at every corner (VGF and margins), every row at slow_cold
   * - 2
     - A lumped 50 MOhm reset hides the distributed line: its noise is 4kT Re(Y), and the
       pole-zero array's gate capacitance loads node X and CORE.
     - serious
     - Twelve-unit stacks for the reset and the pole-zero copy (one instance a position, 20
       units each), separate buffered gate lines VGF and VGP, Rd sized with node X's load.
     - noise_fast, noise_slow, pulse rows, csa_pm at 0.5 pF
   * - 3
     - The shaper side was under-budgeted: Ri gives kT/Ci at OUT and the amplifier's noise
       reaches OUT unshaped, so the 1 us row failed at tt.
     - serious
     - At 1 us only the resistors change (x4), Ci stays, and the Miller capacitance grows x4 so
       the amplifier's bandwidth and output noise fall. V1R reaches the amplifier filtered.
     - noise_slow, the per-device noise summary
   * - 4
     - VGF drives tens of pF of gate and would be slewed by If alone, about 1 mV/us.
     - serious
     - VGF and VGP come from unity-gain buffers in the bias tree.
     - startup at every corner
   * - 5
     - The start-up row could pass a dead CSA, because OUT sits near V1R in any DC state.
     - serious
     - settle_us is judged on OUT, IN - V1R, CORE - IN and VGF, and a 20 fC pulse at the end
       must land in the gain row's band or the bench prints the whole window.
     - startup
   * - 6
     - The CSA window did not add up: the noise fractions were taken on ENC instead of ENC
       squared, and a native follower's body effect closed the top of the window.
     - serious
     - Fractions on ENC squared with the thermal fraction gm4/gm1, a folded cascode whose top
       limit excludes M1, and an lvt follower outside the loop.
     - op bench margins at slow_cold and fast_hot, linearity
   * - 7
     - The shaper output had about 50 mV above its sink at slow_cold with a standard-Vt M1.
     - minor
     - With the lvt M1, V1R sits near 0.87 V at slow_cold.
     - linearity at slow_cold
   * - 8
     - A RANGE change reconnected a floating, charged Ci segment and railed OUT.
     - minor
     - Ci is fixed. Idle Rd, Ri and compensation segments are shorted, never floating.
     - a RANGE-switch run, not built yet (listed in signoff/pending)
   * - 9
     - The peaking time reaches 0.74 of nominal at fast_cold with the passives' spread.
     - minor
     - The typical time constants are centred about 4% above nominal.
     - tpeak rows at fast_cold and slow_hot
   * - 10
     - M1's flicker noise was over-budgeted.
     - minor
     - Budget corrected from the kit's flicker coefficients (slota/sizing.py).
     - the noise benches' per-device summary
   * - 11
     - About 210 ngspice runs, and a reset of many lumped units, would not fit CI's time.
     - minor
     - One instance a stack position, an explicit maximum step in every deck, and the eight
       linearity charges in one ngspice session.
     - CI wall time printed by .ci/run
   * - R2-1
     - A V1R filter with its corner below 10 Hz needs tens of ms to settle, and a start-up
       bench that took its final values from the end of a 1 ms run would pass it unsettled.
     - serious
     - The V1R filter is one lvt PMOS unit and 10 pF, with its corner at 3.8 kHz at
       slow_cold, 15 kHz at tt and 30 kHz at fast_hot (scratch AC run on the noise_fast deck).
       Its noise is counted in .noise, 2% of the output noise power at 1 us and tt. The startup
       bench takes each final value from the DC operating point.
     - startup, noise_slow
   * - R2-2
     - The ENC, peaking-time and CSA phase-margin rows bind on the extracted core, but the
       benches would print them from the schematic and pass.
     - serious
     - The measurement scripts print enc_e, tpeak_ns and pm_deg only when the netlist holds an
       extracted csa_core. On the schematic they print enc_schematic_e, tpeak_schematic_ns and
       pm_schematic_deg, so those rows stay open until the core is drawn.
     - noise_fast, noise_slow, pulse_fast, pulse_slow, csa_loop; signoff/pending
