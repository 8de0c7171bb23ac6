Shaper notes
============

These entries follow the pole-zero copy's move to N = 40. The differentiator was scaled with it
(Cd 9.41 pF, Ci 2.80 pF, Rd and Ri about a third of their old values), and a passive pole
(Ro, Co 10 pF) now sits between the shaper amplifier's own output AMP and OUT, outside the loop.
Runs are signoff sim on the schematic. Runs marked scratch were made on a copy of the project
with the sizes as deck parameters.

Output pole
-----------

Pole stretched the peaking time and cut the gain
   The first pole (7.5 kOhm into 10 pF and the 2 pF load, near 1.8 MHz) on the scaled
   differentiator gave 376 ns and 4.60 mV/fC at 250 ns, against 254 ns and 5.11 mV/fC with Ro
   shorted (signoff sim pulse_fast, tt). The pole adds roughly its own time constant to the
   peaking time. Rd and Ri were shortened to 0.645 of their scaled values, Ro went to 5.6 kOhm
   (2.4 MHz) and Ci to 2.80 pF, which gives 260 ns and 5.06 mV/fC.

   With the peaking time held at 260 ns, moving the pole from 3.5 MHz to 2.3 MHz left ENC at
   250 ns near 155 e, and 1.8 MHz and 1.3 MHz gave 158 e and 165 e (scratch, before the
   amplifier was changed). The pole's own kT/(Co + 2 pF) holds at about 22 e in both ranges.

Gain differed between the ranges
   With Ro only doubled for 1 us, the two ranges had different pulse shapes, and the gain was
   4.60 mV/fC at 250 ns against 4.93 mV/fC at 1 us (signoff sim pulse_fast and pulse_slow, tt).
   The 1 us Ro is now 4.45 times the 250 ns one, so the pole keeps the same ratio to the
   shaping time, and the ranges give 5.06 and 5.03 mV/fC. Rd and Ri take 4.5 times their
   250 ns value for 1 us, not 4, because the fast range also carries the amplifier's finite
   bandwidth and the switch resistance. The peaking times are then 260 ns and 1043 ns.

Shaper amplifier noise
   Once the pole removed the noise above the shaping band, the input pair held most of the
   amplifier's share, 7.7% of the output noise power at 250 ns against 1.4% for the mirror, and
   the second stage and RZ had fallen below 0.1% each (scratch, noise_fast at tt). The tail now
   carries 100 uA through four 60/0.5 um fingers a side, and the mirror has two 24/3 um units a
   side at the old current density. The amplifier went from 46 e to 34 e at 250 ns and from 24 e
   to 17 e at 1 us. The loop crosses at 26 MHz with 90 deg at tt, and the worst phase margin
   is 66 deg (fast_hot, 1 us).

Pole-zero
---------

Undershoot at fast_cold in the 250 ns range
   After 40 fC the 250 ns range undershoots by 3.61% at fast_cold (signoff sim undershoot),
   against the 3% limit. The output crosses the baseline about 0.8 us after the pulse and
   comes back within 2 us. The shaper alone does not do this: with FOL driven by an ideal step
   and Mpz disconnected, the output settles with no undershoot, and an ideal follower or Mpz's
   drain held at its DC level leave the undershoot unchanged (scratch, fast_cold).

   The cause is the VGP line. When CORE steps by 0.2 V, VGP rises by 188 mV and takes about
   0.5 us to return, while VGF moves by 32 mV for a few tens of nanoseconds. The Mpz stack's
   gate-to-well capacitance, doubled with N = 40, couples CORE into VGP, and the 2 uA buffer
   pulls it back only slowly. While VGP is high, Mpz passes 17 to 31 times Mf's current
   instead of 40, and the missing charge shows up as the late bump. With the old shaping
   (Rd and Ri scaled, no pole) the same core gave 2.62%, so the shorter time constants and the
   pole add about one point.

   The shaper has no good lever. A smaller Cd (8.87, 8.35 and 7.85 pF) gave 3.15%, 2.68% and
   2.18%, but cost up to 11% of the gain and doubled the same-polarity tail of the 1 us range
   at slow_cold (3.1% of the peak 10 us after the pulse). A differentiator four times longer than the integrator gave
   2.48% but 157 e instead of 147 e at 250 ns. A capacitor from VGP to VSS (scratch, bias tree
   changed) gave 2.96% with 10 pF and 2.08% with 30 pF, with the peaking time 2% longer.
   The fix belongs in the VGP line, and the row stays open until then.

Pole-zero balance over the corners
   The 1 us range's tail after 40 fC shows Cd = 9.41 pF balanced at tt (-0.18% of the peak at
   8 us after the pulse), slightly over-compensated at fast_cold (+0.32%) and under-compensated
   at slow_cold (-2.3%) (signoff sim undershoot). The DC point differs between the two stacks.
   X sits at SUM, which follows V1R, 38 mV (tt) to 45 mV (fast_cold) below IN, so at fast_cold
   Mpz carries 88 nA at DC instead of 40 times Mf's 1 nA.

Benches
-------

Copied decks need the sign-off start-up lines
   A copy of a run.sp run by plain ngspice, without the .spiceinit lines that signoff and
   slota/bench.py use (ngbehavior=hsa among them), put the baseline 1.5 mV off and showed a
   6.3 mV bump where the bench showed 3.6 mV. Probe decks now take the same .spiceinit.

Mismatch samples use every core
   signoff sim runs the 20 mismatch samples on all cores unless it is given -j, so undershoot
   runs are started with -j 2, or with --samples 0 while tuning.
