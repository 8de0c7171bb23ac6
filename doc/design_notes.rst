Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.
Figures name the run that made them. Runs marked scratch were made outside the project's
benches while a block was being sized, at tt, 1.8 V and 27 C unless a corner is given.

CSA core and bias tree
----------------------

Output branch dead
   The first cut had M5 as a standard-Vt PMOS while its gate came from an lvt diode, so M5 sat
   below threshold and M6 carried 0.1 uA instead of 40 uA. The CSA could not slew, and a 20 fC
   step moved CORE by 45 mV in 2 us instead of 100 mV. M5 is now pfet_01v8_lvt, matched to its
   bias diode (scratch run, csa_core with the bias tree and a resistive load at X).

M6 in triode
   With M6 at 40/2 um and the VBP5 diode at 1.25/0.5 um, node B sat 0.16 V below VDD against
   M6's 0.19 V saturation voltage, and M6 carried 26 uA. M6 was widened and the VBP5 diode
   lengthened to 1/0.6 um, which puts node B about 0.27 V below VDD at tt, ss -20 C and ff 85 C.

If four times too large
   The If mirror (10 um by 1 um diode at 1 uA, 0.42 um by 2.1 um sink) gave 48 nA instead of
   20 nA, because narrow short devices in weak inversion do not scale with W/L. The sink is now
   0.42 um by 10 um, which gives the 10 nA that the reset now uses.

Operating point lost at ss, -20 C
   The bias tree's operating point did not converge at ss, -20 C, 1.62 V. Two causes were found
   by removing one group of devices at a time. An NMOS filter stack gated from VDD on the M4
   line was nearly off there, and nfet_01v8 at exactly 0.42 um by 20 um fails the ss operating
   point on its own inside a stack, while 0.5 um by 20 um and 0.42 um by 10 um converge. Filter
   stacks now take the device type that conducts at their node's level, and NMOS units are
   0.5 um wide.

A false operating point at ff, 85 C
   After the current sources were resized from slota/sizing.py, the DC solution at ff, 85 C,
   1.98 V put IN at -1000 V with the reset off, the 1 nA leakage flowing through ngspice's gmin.
   A 300 us transient from a supply ramp reaches the right state (IN 1.675 V, CORE 1.677 V).
   The fixture and the loop benches now give ngspice a nodeset on IN and CORE, and the startup
   bench shows the real power-up.

Dead state from the cascode bias
   Widening the VBP5 diode to 1.5/0.5 um or 2/0.5 um, to lower M6's drain-source voltage, sent
   the CSA into a state with CORE at 0.14 V (ss, -20 C) or 1.12 V with no gain (tt). The diode
   went back to 1/0.6 um, and the op and startup benches print the inner nodes so that such a
   state shows.

Bias tree noise dominated the ENC
   With the shaper stood in by a noiseless amplifier around Cd, Rd, Ri and Ci (scratch run),
   the first complete bias tree gave 283 e at 250 ns and 290 e at 1 us. The per-device summary
   put the IREF diode at 22%, the PMOS reference chain at 12%, the If sink at 7% and the cascode
   gate chains at about 10% of the output noise power at 250 ns. Their noise reached the CSA
   through the follower's sink gate, the VGF and VGP buffers' input and the cascode gates,
   which were all unfiltered. Each of those lines now has a MOS-resistor and MIM low-pass near
   5 kHz, and the V1R filter has 10 pF for a kT/C near 20 uV. The same scratch run then gave
   186 e and 239 e.

Reset line noise
   After the bias tree was filtered, the reset stack made 30% (250 ns) and 39% (1 us) of the
   output noise power. Shorter units (0.42/5 um instead of 0.42/10 um) gave 176 e and 227 e,
   and halving If to 10 nA, which doubles Rf, gave 167 e and 210 e in the same scratch run.
   Both are kept. The stack is now about 25% more nonlinear at 0.2 V across it.

Gate treatment of the reset
   Both treatments were measured in .noise. With the gate lines driven directly by the VGF and
   VGP buffers (decoupled) the first channel gave 283 e and 290 e before the bias tree was
   filtered. Each line was then fed from its buffer through a pseudo-resistor (two
   diode-connected PMOS back to back, standard-Vt and then lvt). The reset carried no current
   and the CSA lost its gain, because nothing but leakage, and in ngspice gmin, sets the DC
   level of a gate behind a pseudo-resistor.

   On the present channel the fed treatment was measured again at its best, with a linear
   resistor of 10 GOhm to each Mf gate and 1 GOhm to each Mpz position, so that each gate
   follows its own unit above about 1 kHz and its DC level stays defined (scratch copy,
   signoff sim at tt). It gave 214.2 e at 250 ns and 241.6 e at 1 us, against 217.5 e and
   247.2 e decoupled, while the undershoot after 20 fC rose from 0.28% to 1.63% (250 ns) and
   from 0 to 2.13% (1 us), because the gate capacitance then adds across Cf and Cd. The gain
   of 3 to 6 e does not pay for a feed of gigaohms per unit, which the kit's resistors cannot
   give in a sensible area, so the decoupled treatment is kept.

Start-up
--------

M4's gate line slow to settle
   The M4 gate line first had an eight-unit stack and its own MIM, in front of M4's gate of
   about 8.5 pF. Its time constant came to about 150 us, and VBN4 held the start-up past its
   budget. The line now has two units and uses M4's gate as the filter capacitor.

IN at -1000 V at the start of the transient
   The leakage source was on at t = 0, while the supply ramp started from zero. The operating
   point at t = 0 then drove IN to about -1000 V through gmin, and the start-up run began from
   a state that no chip can reach. The leakage now ramps up with the supply in the start-up
   bench (leak_start = 0), and the other benches keep it on from the start.

V1R overshoot slewed VGFR
   M1R's sink first took its gate from a filtered line. V1R overshot at power-up, and VGFR,
   which follows V1R through the reset replica, came back down only at the rate that 10 nA of
   If allows. The sink now takes its gate from IREF directly. Its noise reaches the CSA only
   through the filtered lines.

V1R filter too slow at slow_cold
   With two lvt PMOS units in the V1R filter, IN - V1R settled last at slow_cold, where each
   unit is barely on. One unit keeps the time constant near 50 us there, and the startup bench
   gives 439 us at slow_cold (signoff sim startup, schematic).

Filters off at fast_hot
   The VBP5 line's filter was an NMOS stack with its gates at VDD, and at fast_hot its units sat
   1.26 V above their body and were off. VBP5 was still 125 mV from its operating point after
   1 ms, the CSA's node B crept with it, and the startup bench printed its whole window
   (996 us). The replica line into the VGF and VGP buffers had the same fault in a milder form,
   with vgff 45 mV behind VGFR. The VBP5 stack is now lvt PMOS with its well on its own line,
   as on the other high lines, and each NMOS unit of the replica line has an lvt PMOS beside it,
   because VGFR runs from 0.2 V at slow_cold to 1.3 V at fast_hot. The start-up then took
   244 us at fast_hot and 121 us at fast_cold (signoff sim startup, schematic), and ENC at tt
   did not move.

Shaper and gain
---------------

Gain too high and peaking short in the channel
   With Ci at 1.4 pF and Rd and Ri as first computed, the whole channel gave about 5.8 mV/fC,
   and both ranges peaked early. Ci is now 1.6 pF, and Rd and Ri were retuned in the channel.
   At tt the channel then gave 5.10 mV/fC at 252 ns and 5.06 mV/fC at 998 ns (signoff sim
   pulse_fast and pulse_slow, schematic).

Linearity at fast_hot
   The first cut gave 2.21% of full scale at fast_hot in the 250 ns range and 1.93% in
   the 1 us range, against 0.11% and 0.13% at tt (CI run of signoff run, schematic). The op
   bench puts CORE at 1.648 V with a = 0.364 V at fast_hot, so a 40 fC step of 0.2 V drives M5
   out of saturation (top margin -341 mV on BSIM's saturation voltage, signoff sim op). The top of the CSA
   window binds at fast_hot, as the window budget expected for a below about 0.47 V. The fix is
   under "Top of the window at fast_hot".

Buffer offset spoiled the pole-zero match
   After the replica line's filter was changed, the fixed-seed mismatch run at tt gave 3.32%
   undershoot after 40 fC in the 1 us range, over the 3% limit (signoff sim undershoot,
   20 samples). Driving the pole-zero stack from VGF in a scratch copy brought the worst
   sample down to 0.76%, so the offset between the VGF and VGP buffers was the cause. It shifts
   the gate of one stack against the other, and the stacks run near weak inversion, where their
   resistance ratio moves by about 3% per millivolt. The buffers' input pairs went from
   4/1 um to 16/4 um and their mirrors from 2/2 um to 8/8 um, sixteen times the area at the
   same current density. The worst sample at tt is now 1.03%.

Operating point a millivolt off
   With the buffers enlarged, the 1 fC pulse of noise_slow at slow_hot came out at 4.11 mV
   against 4.49 mV/fC from 20 fC, which put the ENC estimate at 303 e. OUT drifted by 1.3 mV in
   the first microsecond of the transient, because the operating point, solved to the default
   reltol of 1e-3, left CORE about 1 mV from equilibrium, and CORE then relaxed through the
   reset. The shared bench fixture now sets reltol to 1e-5, and OUT stays flat to 10 uV before
   the pulse.

Noise
-----

ENC in the 1 us range over the limit at slow_hot
   The noise benches give 217.5 e at 250 ns and 247.2 e at 1 us at tt (CI run of signoff run,
   schematic), and 249.9 e and 275.8 e at slow_hot (signoff sim noise_fast and noise_slow).
   At tt in the 1 us range the output noise power splits into the CSA (31%, of which the reset
   stack is 25%), the detector leakage's shot noise (18%, about 107 e, fixed by the detector),
   the shaper amplifier (18%), the bias tree (17%, mostly flicker noise of the IREF diode and
   the PMOS reference chain), Rd (10%) and Ri (6%), from the per-device summary of signoff sim
   noise_slow. The enc rows wait for the
   extracted core in any case, and the 1 us row is listed with this figure.

Second pass: corners, noise and the drawn core
==============================================

CSA core and bias tree
----------------------

Noise fraction of M4
   M4's measured thermal fraction was 1.09 against the 0.45 chosen (CI run of the first cut),
   although gm4/gm1 was 0.45 as sized (op point at tt). The kit's nfet_01v8 uses the holistic
   thermal noise model (tnoimod = 1), which gives a saturated M4 about 2.4 times M1's white noise
   per unit of gm, so no plain M4 reaches 0.5 inside the window: gm4 would have to fall to a
   fifth of gm1, which needs about 1.1 V of overdrive. M4 is now degenerated by four res_high_po
   units (1.1 kOhm, 0.32 V at tt) and runs near weak inversion, where the resistor's 4kT/R sets
   the noise. The fraction counts M4 and its resistors together.

   The first two tries failed, both in scratch copies at tt. With node A left at 0.466 V, M4 sat
   in triode behind the resistor (0.46, but no current source). With node A raised and M4
   saturated, the fraction stayed at 0.69 to 1.0 for every size, because M4's own gate was the
   filter capacitor of its line, so the gate followed the source through Cgs and undid the
   degeneration. A capacitor from VBN4 to VSS restored it: 0.42 with 10 pF. The line now has
   30 pF, and M4's measured fractions at tt are 0.40 thermal and 0.07 (250 ns) and 0.24 (1 us)
   flicker (signoff sim noise_fast and noise_slow, schematic).

Top of the window at fast_hot
   With the output branch near weak inversion (M6 250/1 um and M5 80/0.5 um at 24 uA), VDD - B
   fell from 0.27 V to 0.18 V at tt, and linearity at fast_hot went from 2.21% to 0.66% in a
   scratch copy with the cascode gate's diode at 1.8/0.5 um. Wider diodes (2.5 and 4 um) gave
   M5 less room and 0.77% and 0.95%. With the later changes to If and V1R, l is 44 mV and
   linearity at fast_hot is 0.82% (250 ns) and 0.72% (1 us) (signoff sim linearity, schematic).

A branch of the cascoded tree left its band
   The first cascoded tree kept every branch within 1% from 1.62 to 1.98 V at tt except the VBN3
   branch, which moved 3%, because its diode (1/6 um) sat at 1.28 V and left the PMOS output
   43 mV (signoff sim op --at vdd=1.62,1.98). M3 went from 10/0.5 um to 40/0.5 um, so the diode
   can sit lower, and the diode is now 1/4 um. The branch then moves 0.8%.

If fell below 10 nA
   The cascoded tree's If reference gave 9.8 nA, and the reset's drop l rose from 33 to 42 mV.
   The reference is now 1.5 uA, for If near 14 nA.

Start-up stuck at fast_hot and slow_hot
   After the tree was rebuilt, start-up took 533 us at fast_hot and 564 us at slow_hot
   (signoff sim startup). IN sat 0.3 to 0.5 V below V1R for several hundred microseconds. The
   M6 replica now sits near weak inversion, so p6 is 0.5 V below VDD at fast_hot and the NMOS
   units of the VBP6 filter (gates at VDD) were off, and M4's gate line was slow behind two units
   and 10 pF. With M4 and M6 late, IN fell below the reach of the reset, whose last unit is off
   once IN drops under VGF. The VBP6 filter now has an lvt PMOS beside each NMOS unit, and the
   M4 line has parallel units. A 20 pF M4 line with two series units took 474 us at slow_cold.
   The worst start-up is now 320 us at slow_cold (signoff sim startup, schematic).

V1R below IN
   With M1R diode-connected, V1R sat 32 mV (tt) to 45 mV (fast_cold) below IN, because M1 works
   with its drain at node A and M1R with its drain on its gate, and drain-induced barrier
   lowering at 0.5 um moves the two apart. X follows V1R through the shaper, so Mpz saw l plus
   that offset and carried up to twice N times the leakage, which moved the pole-zero balance
   from corner to corner. M1R now sits in a folded replica of the input stage: the tree sinks
   I1/8 plus 10 uA at AR, M3R holds AR at node A's level and M6R feeds V1R. IN - V1R is 4 mV at
   tt (signoff sim op).

Bias tree noise
   With the cascoded tree the bias tree held 5.0% (250 ns) and 5.1% (1 us) of the output noise
   power at tt (signoff sim noise_fast and noise_slow, schematic). The terms were the V1R filter
   resistors, the VGF buffer, and the flicker noise of the reference and the PMOS master reaching
   M4 through its replica with a current gain of 32. In the shaping band a filter resistor's
   noise falls as 1/(tau C), so the V1R line went to 60 pF with its time constant as long as
   start-up allows, the buffers' tails to 10 uA, the M6 line to two strings and 17 pF, the M4
   replica to four fingers at 40 uA (gain 8), and the reference devices to 20/20 um. The tree
   then held 2.8% and 2.9% at tt on the schematic. On the extracted core, after Rd, Ri and Ro
   were shortened, it held 2.89% (250 ns) and 3.01% (1 us) (local signoff run at 3f815db), so
   the 1 us figure missed the 3% aimed at. The V1R line then went from 60 to 80 pF at the same
   filter units, and the tree holds 2.66% and 2.80% at tt (signoff sim noise_fast and
   noise_slow at 1d94f54, extracted core), 3.5% and 4.0% at fast_hot. Start-up at slow_cold, which
   waits for V1RF, went from 320.6 us to 416.6 us.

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

Pole-zero with N = 40
---------------------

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
   The fix went into the VGP line. The VGF and VGP buffers' tails went from 2 uA to 10 uA, so
   both lines come back quickly and alike, and the undershoot at fast_cold fell to 1.20% (250 ns)
   and 1.00% (1 us) (signoff sim undershoot, schematic).

Pole-zero balance over the corners
   The 1 us range's tail after 40 fC shows Cd = 9.41 pF balanced at tt (-0.18% of the peak at
   8 us after the pulse), slightly over-compensated at fast_cold (+0.32%) and under-compensated
   at slow_cold (-2.3%) (signoff sim undershoot). The DC point differs between the two stacks.
   X sits at SUM, which follows V1R, 38 mV (tt) to 45 mV (fast_cold) below IN, so at fast_cold
   Mpz carries 88 nA at DC instead of 40 times Mf's 1 nA. The cause and its fix are under
   "V1R below IN" above.

Benches
-------

Copied decks need the sign-off start-up lines
   A copy of a run.sp run by plain ngspice, without the .spiceinit lines that signoff and
   slota/bench.py use (ngbehavior=hsa among them), put the baseline 1.5 mV off and showed a
   6.3 mV bump where the bench showed 3.6 mV. Probe decks now take the same .spiceinit.

Mismatch samples use every core
   signoff sim runs the 20 mismatch samples on all cores unless it is given -j, so undershoot
   runs are started with -j 2, or with --samples 0 while tuning.

Crossings, first run
--------------------

Linearity at ff, 1.62 V, 85 C
   The linearity bench gives 2.05% of full scale in the 250 ns range and 1.80% in the 1 us range
   at the crossing ff_lowvdd_hot (ff, 1.62 V, 85 C, low passives), against the 2% row. The op
   bench there puts a at 0.373 V and the top margin of the CSA window at -332 mV, so this is the
   same fault as at fast_hot, where the row is already open. The lower supply moves CORE down
   with VDD and leaves the window no wider. The fix is the one planned for fast_hot (the output
   branch in weak inversion), and the crossing has to be run again after it (make crossings).

ENC at 1 us with high passives, hot
   noise_slow gives 312.2 e at the crossing ff_highrc_hot (ff, 1.98 V, 85 C, high passives) and
   253.2 e at ff_lowvdd_hot, against the 250 e row. With high passives the 1 us range peaks at
   1337 ns and the gain falls to 4.36 mV/fC, so the parallel noise grows with the longer shaping.
   The reset holds 26.7% of the output noise power there, the bias tree 21.3% and the leakage
   15.3%. The noise work of finding C1 covers it (see "Crossings, second run").

Peaking time at ff with high passives
   The 250 ns range peaks at 335.8 ns at ff_highrc_hot against 350 ns, which is met with 4% to
   spare. It is noted because the extracted core will add capacitance at node X, and it did
   (see "Crossings, second and third runs
   With the second pass in place and the core extracted, every row held at the three crossings
   (make crossings at 848f5a1). The peaking time at ff with high passives came closest, with
   347.1 ns and 1394 ns against 350 ns and 1400 ns, which led to the centring below. After it
   (make crossings at 3f815db) the worst figures at the crossings are: linearity 0.57% (ff,
   1.62 V, 85 C), ENC 143.9 e (250 ns) and 185.2 e (1 us) at ff with high passives, peaking
   time 192.6 ns and 715.6 ns at ss with low passives and 324.5 ns and 1297 ns at ff with high
   passives, csa_pm 72.5 deg, shaper_pm 69.4 deg, undershoot 0.36% and start-up 379.7 us. The
   op bench (schematic core) keeps VGF 147 mV above its floor and the follower 115 mV at ss with
   low passives. No case had to become a row.

Peaking time centred on the spread").

Crossings, second and third runs
   With the second pass in place and the core extracted, every row held at the three crossings
   (make crossings at 848f5a1). The peaking time at ff with high passives came closest, with
   347.1 ns and 1394 ns against 350 ns and 1400 ns, which led to the centring below. After it
   (make crossings at 3f815db) the worst figures at the crossings are: linearity 0.57% (ff,
   1.62 V, 85 C), ENC 143.9 e (250 ns) and 185.2 e (1 us) at ff with high passives, peaking
   time 192.6 ns and 715.6 ns at ss with low passives and 324.5 ns and 1297 ns at ff with high
   passives, csa_pm 72.5 deg, shaper_pm 69.4 deg, undershoot 0.36% and start-up 379.7 us. The
   op bench (schematic core) keeps VGF 147 mV above its floor and the follower 115 mV at ss with
   low passives. No case had to become a row.

Peaking time centred on the spread
   With the typical peaking time centred 4% above nominal (263.5 ns and 1043 ns at tt on the
   extracted core), the crossing ff_highrc_hot peaked at 347.1 ns and 1394 ns, against 350 ns
   and 1400 ns (make crossings, second run, before this change). The spread over the corners
   and crossings is 0.78 (fast_cold) to 1.32 (ff_highrc_hot) of the tt value, so the centre that
   leaves equal room at both ends is about 2% below nominal. Rd, Ri and Ro were shortened by 9%,
   and the channel then peaks at 246.7 ns and 971.4 ns at tt, 192.3 ns and 752.4 ns at fast_cold,
   and 324.5 ns and 1297 ns at ff_highrc_hot (signoff sim pulse_fast and pulse_slow, extracted
   core).

Layout
------

Magic counted the MIM twice
   With met4 over the whole top plate of Cf, Magic's extraction added 9.2 fF between the plates
   on top of the MIM device itself. Cf's top plate is now reached by a met4 strip over two via3
   columns, which leaves 1.4 fF, and IN carries 23 fF of wiring in all (signoff extract,
   csa_core).

Mpz as one wide gate
   A position of Mpz drawn as one 16.84 um gate extracts as one device and passes LVS, which
   compares only W and L, but in ngspice it carries the current of 20 to 35 units, not 40,
   because the kit bins it as a wide device. Each position is drawn as 40 units of 0.42 um, and
   Magic extracts every unit (480 Mpz devices). The schematic's w=16.84 nf=40 carries 40 units'
   current within 0.3% at the reset's bias (scratch op of one position against 40 units, with
   the kit's continuous models).

Core loop bench out of step
   The core_loop bench wires the channel by hand, and it still had the shaper amplifier's old
   port list after the output pole was added, so every core_pm run stopped on an ngspice error.
   It now wires the amplifier as the channel does.

Benches
-------

A measure window outside the run
   ngspice 45 gives 0 with no error for ``meas min`` over a window that lies past the end of the
   run, while a ``find at=`` past the end fails and leaves no vector in the new plot. The
   linearity bench therefore takes the peak as the least value of the whole run (vecmin), and a
   failed baseline makes the echo write the charge alone, which slota.inl refuses. A scratch copy
   with the baseline at 9 us (past the 8 us run) wrote eight lines with no amplitude, signoff sim
   voided the run, and slota.inl failed on line 2 of the table.

Breakpoints of the RANGE source
   The first RANGE-switch fixture gave the source a delay of 1 s when no switch was wanted. That
   changed the transient's breakpoints, and the 20 fC gain of pulse_fast at tt moved from
   5.1103 to 5.1115 mV/fC. The fixture now keeps the original source (no delay and equal levels)
   unless a bench sets range_flips, and pulse_fast gives 5.1103 mV/fC again.

Third pass: the model
=====================

The Verilog-A model (model/slota.va) is fitted by slota.model from two block runs at the same
corner, the charge amplifier (extracted core) on its bias tree and the shaper in both ranges.
The model bench then compares the model's 20 fC peak with the channel's. The figures below are
from ``signoff sim signoff/slota.toml model`` at each corner and from ``make model`` at tt.

Shaper amplifier at a rail in the shaper run
   The first shaper run placed the bias tree alone beside the shaper. V1R then sat at 0 V,
   because the core's folded replica sets it, and the shaper amplifier's output stayed at the
   rail. The shaper run now takes the reference, FOL's level and the pole-zero's standing current
   from the charge amplifier run, as ideal sources.

Local minimum in the shaper fit
   A least-squares fit started from one guess ended at a gain of 2e7 and a differentiator of
   27 fs in the 250 ns range. The fit now starts from three guesses around half the measured
   peaking time and keeps the best. The response fixes the three poles and the product of the
   gain and tau_d, but not which pole is the differentiator's, so the fit names the slowest
   tau_d and the fastest the output pole.

Derivative of an expression in OpenVAF
   With the soft-limited CORE written as a real variable and its derivative taken as
   ``ddt(limited)``, the output pole's node ran to -1e6 V at the pulse and then decayed from
   1.4e4 V, while the nodes before it were right (scratch deck of the model alone with a
   detector and a 20 fC pulse). The limited CORE is now an internal node, and every ddt() in the
   model acts on a node voltage.

Pole-zero copy without a lag
   The first model copied the reset's current into X at once. Its 20 fC peak at tt was 4.5%
   high at 250 ns and 8.2% high at 1 us (make model with the channel comparison, scratch
   option). The charge that reached X in the amplifier run showed why: the copy from Mpz lags
   the reset's current by about 0.6 us, so over the first microsecond the real X charge stays
   flat at 81 mV while the model's rose to 87 mV. The model now passes the copy through its
   own pole (tau_copy), fitted to the X charge. The errors fell to 2.7% and 3.1%.

Pole-zero fit weighted by the tail
   Fitting the follower gain, the residue and the copy's lag together over the whole 38 us of
   the amplifier run gave weight to the tail, where the shapers see little. The peak errors at
   tt became -2.1% and +1.8%, and the lag went to 16 ps. The fit now uses an even 5 ns grid over
   the first 10 us. With it the model bench gives 0.17% (250 ns) and 1.49% (1 us) at tt, and at
   most 2.24% (fast_cold, 1 us) over the five corners. The rest of the error, about 1.4% in the
   1 us range, comes from the blocks being fitted apart: in the channel X moves with the signal,
   and FOL's step is about 1% smaller than in the amplifier run, where X is held.

Soft limit too sharp at fast_hot
   The model bends at the top of the CSA window with a knee fitted to one pulse, 45 fC against
   20 fC in the amplifier run, with a fixed shape. At fast_hot the knee lands at 0.41 V, against
   0.86 to 0.89 V at the other corners (no knee within reach at slow_cold), and the model's INL
   over 0.5 to 40 fC is 1.31% (250 ns) and 1.28% (1 us) against the transistors' 0.77% and
   0.72% (make linearity at 3c0f2b4, and again at 0759a00). So the model overstates the bend
   below 45 fC at that corner. It still holds the 2% linearity limit, and model_peak, judged at
   20 fC, is 1.11% there. A second large pulse in the amplifier run would fit the knee's shape as well; it is not done.

Model slow at rest
   With the model's input conductance at 10 mS, IN's voltage set the integrator's input with a
   gain of about 3e5 (gin times tau_reset times gain_core), so a microvolt on IN moved CORE by
   0.3 V and Newton needed some 20 iterations a step with no signal at all. A 200 us run of the
   model alone took 8.6 million iterations and 23 s, and a 2 s rate run never finished (found
   while building make rate, which first worked round it with vntol=1e-5). At 1 mS the same run
   takes 0.2 million iterations and 0.7 s, and the 20 fC peak moves by 9 uV. The input pole,
   Cdet over gin, stays near 1 ns at 1 pF.

Fourth pass: baseline holder and test charge
============================================

Runs named scratch here used the extracted core with the shaper side as schematics, through
copies of the sign-off decks with a probe or two added.

Correction range short at slow_cold
   The hold voltage reaches SUM through a PMOS follower, whose gate-source voltage is the floor
   of the correction out of SUM. With the follower at 8/1 um and 1 uA the floor at slow_cold was
   0.24 uA, against the 0.35 uA that the leakage and mismatch ask for. At 24/0.5 um it was
   0.351 uA, still on the edge, and at 48/0.5 um it is 0.38 uA (scratch runs with the hold node
   forced to VSS, and to VDD for the other end, which gives at least 0.33 uA into SUM at
   fast_hot). The preset's replica devices were scaled with it.

Hold node thrown to VDD at power-up
   With BLH high from the start, the first holder charged its hold node to VDD within 30 us,
   because V1RF comes up through its low-pass over some 100 us while OUT sits above it. The
   slow direction then needed most of a millisecond to bring it back, and the start-up row read
   662 us at tt and 909 us at slow_cold (signoff sim startup). The hold node is now parked at a
   preset near its working value until REF has passed about 0.6 V, the charging current is
   capped at about 0.2 uA, and the transconductor's tail is switched off while parked.

Start-up bump at slow_cold
   Released as soon as REF was up, the holder met the CSA's own start-up at slow_cold: near
   280 us the reset takes over, FOL falls by 0.9 V and OUT stands some 20 mV above V1RF for a few
   tens of microseconds. The fast direction followed the bump and the slow one needed until
   about 650 us to come back (scratch start-up runs). A first start-up delay of some 50 to 90 us,
   from a current source of four long PMOS in series on BP and then from IB, did not reach past
   the bump, and with the hold capacitor raised to 15 pF (for the loop's phase margin) the
   start-up row read 707 us at slow_cold (signoff run at cf81533). The delay's current is now
   IB's through eight equal units in series into 3 pF, which holds the park for some 200 to
   350 us after REF is up. At slow_cold the holder is then released after the bump, and OUT
   settles with V1RF's own approach (scratch run, 433 us).

Holder offset 2.2 mV rms
   With an lvt pair of 2 x 20/2 um a side and an lvt load of 16/2 um, OUT less V1RF spread by
   2.19 mV rms over 20 samples (signoff run, baseline_mismatch), against 1 mV. Single devices in
   the same run conditions gave 0.84 mV rms for the lvt NMOS at 20/2 um and 1.68 mV rms for the
   lvt PMOS at 16/2 um (scratch mismatch runs of 40 diodes), so the load dominated, with its
   gm equal to the pair's in weak inversion. The pair is now standard-Vt at 2 x 40/2 um a side
   (0.40 mV rms a device) and the load lvt at 64/8 um with about 100 kOhm in each source, and the
   spread is 0.36 mV rms (signoff sim baseline_mismatch, tt). The degenerated load doubled the
   loop's gain, so the hold capacitor went from 10 to 15 pF, which brought the worst phase margin
   back from 64 to 72 degrees at fast_cold.

Holder's share of the noise 6%
   With a 0.1 uA tail, the holder's share of the output noise power was 6.0% at 250 ns and 5.4%
   at 1 us at tt (signoff sim noise_fast and noise_slow), against 3%. The 1 MOhm resistor was
   only 0.5% and 1.3% of it. The rest was the transconductor's input noise, which the loop puts
   on OUT one to one up to its unity-gain frequency near 9 kHz. The tail is now 0.8 uA and the
   pair twice as wide, which leaves the loop's gain and bandwidth where they were, and the
   share is 1.8% and 2.6%.

Holder's share of the noise 3.1% at 1 us
   The standard-Vt pair at 0.8 uA has more thermal noise than the lvt pair had, and the holder's
   share at 1 us came to 3.08% (signoff run at cf81533), of which 1.35% was the 1 MOhm resistor
   and 1.12% the pair. The tail is now 1.6 uA, and the share is 2.81% (signoff sim noise_slow,
   tt). The same change moved the holder's systematic offset from about -0.6 to about -1.2 mV at
   tt (-2.0 mV at fast_hot), because the load now drops more than MS needs at A. It is common to
   every channel of a tile, which shares the reference, and is not a row.

Holder's loop at 1 kHz in the 1 us range at fast_hot
   The loop's unity-gain frequency at fast_hot was 3.7 kHz at 250 ns but 0.96 kHz at 1 us
   (signoff run at 2f22c42, blh_loop), against 3 kHz. MS2's range switch, 1/0.15 um, leaked
   0.7 nA while off, which MS2 took from the standing current without adding to the gain, and
   K1 alone runs lowest there. The switch is now 1 um long (2.3 kHz), and K1 is wider against K2,
   about 3 to 1 in place of 4.4 to 1 (3.4 kHz at 250 ns and 4.8 kHz at 1 us at fast_hot, 73 deg
   at fast_cold in the 1 us range, signoff sim blh_loop).

Fifth pass: RANGE changes with the holder on
============================================

Runs named scratch here were made, as above, on copies of the sign-off decks at commit 407a491
and on the working tree that became a5aee85. The op runs print the hold node at 0, 1 and 3 nA in
both ranges, and the settling runs save HOLD, RD and A beside OUT.

Hold voltages of the two ranges far apart
   After a change from 250 ns to 1 us the second release's OUT sat 17 to 27 mV low 20 us later
   and needed up to 696 us to come within 1 mV (review H1). The shaper amplifier's offset, SUM
   4.1 mV above V1RF at tt, and the holder's own offset, OUT 1.0 to 2.1 mV below V1RF, drive a
   current through Ri, which changes 4.4 times with RANGE, so the ranges' hold voltages lay 83 mV
   apart at tt with 14.3 mV rms over 20 mismatch samples (scratch op runs), all of it in the
   holder's slow direction. The amplifier's offset came from M6 at 0.55 uA per square against
   the mirror's 3.1. The mirror is now two 45.7/1 um units a side, at M6's length and current
   density, and the offset is -0.05 to -0.07 mV at every corner (op bench, sum_offset_mv).
   shaper_pm moved from 66.5 to 68.3 deg at its worst (fast_hot, 1 us) and the 250 ns ENC at tt
   rose by 0.55 e (signoff sim shaper_loop and noise_fast at 407a491). The ranges' hold voltages
   now lie 14 to 29 mV apart over the corners (scratch op runs), and each RANGE edge steps the
   hold node down (see below).

Preset on the slow side at 3 nA
   PG sat 18 mV (tt) to 98 mV (slow_cold) above the hold voltage that the 1 us range needs at
   3 nA, so start-up and a raised BLH there started OUT low (review E1). Its step below REF less
   the buffer's gate-source voltage came from a density ratio and moved from 0.05 to 0.27 V over
   the corners. FR2 is now a replica of the buffer at its own density, and 0.25 uA from IB drops
   across 1.2 MOhm of the correction resistor's poly below it, so the parked correction is about
   0.3 uA out of SUM at every corner. PG lies 56 mV (slow_cold) to 245 mV (fast_hot) below that
   hold voltage (scratch op runs). Start-up in the 1 us range at 3 nA takes 441.9 us at
   slow_hot (startup_leak in the CI run at c77b1b1) against the review's 728 us.

Range-edge step larger on one edge
   The first inverter on RD had a standard PMOS of 0.84/2 um against an NMOS of 0.42/2 um. The
   long standard PMOS has a threshold near 1 V, so the inverter switched at 0.39 of VDD, and a
   rising RANGE (250 ns to 1 us, the direction that needs the step) gave 73 to 94 mV where a
   falling one gave 155 to 173 mV (scratch settling runs with a 0.44 uA sink). Against a
   difference of up to about 80 mV between the ranges at four sigma, that left no margin. A
   standard PMOS three times wider moved the threshold only to 0.71 V at 1.8 V (scratch DC sweep).
   With an lvt PMOS of 0.84/2 um the threshold is 0.49 of VDD at tt, ss and ff from 1.62 to
   1.98 V, and both edges step the hold node by 115 to 146 mV over the corners.

Settling bench measured the wrong direction
   The first range_settle deck chose the start and the target range from a .csparam of
   range_slow, which ngspice evaluates again after every reset. After the first alterparam the
   transient ran the other direction, against the operating point of the range it started in.
   The deck now reads the start once into control variables.

No-pulse slip not caught
   The fault that the review proposed, the delay's RC shorted so that no pulse comes, was tried
   on a patched copy first. With the amplifier's offset trimmed, the holder's slow direction
   alone brings a change from 250 ns to 1 us within 1 mV in 2.5 to 107.5 us over the five
   corners (scratch settling runs), inside the 200 us of range_switch_settle, so the row cannot
   catch it at the corners. No other row was run on it. The step is there for mismatch, where
   the ranges' difference reaches some 80 mV at four sigma, and the slow direction alone took
   297 to 696 us for the 82 to 128 mV of the second release. Three more slips settled within
   161 us: a sink ten times too wide, the sink's gate on VDD and an RC ten times too long. They
   push HOLD to the bottom of its range and OUT up by 88 mV (slow_cold) to 324 mV (fast_hot) in
   the settling runs, past range_switch_excursion's 200 mV at tt, fast_cold and fast_hot,
   although that row's own bench was not run on them. The planted fault is the hold-off's phase
   slip (tests/faults/hold_off_phase.patch), which keeps A pulled up in the 1 us range, and OUT
   is still 64 to 294 mV off at the end of the 210 us window at every corner.

What limits range_switch_settle
   From 250 ns to 1 us the hold node arrives at its target at the fast direction's full rate,
   20 to 27 mV/us, and overshoots by 7 to 24 mV before the first stage has swung back. In the
   1 us range that is 2 to 7 mV at OUT, which the slow sinks take 40 to 80 us to bring within
   1 mV, and it sets the settling time in that direction: 41 to 97 us over the corners and
   leakages (CI run at c77b1b1), and 64.1 to 76.7 us over 20 mismatch samples at tt (scratch run
   of the settling bench). MSL's comment had given the cap as 0.2 uA (13 mV/us). It is 0.3 to
   0.4 uA in the settling runs, and the comment now says so.

Raised BLH described but not run
   The README and the datasheet said that raising BLH releases the holder "again from the fast
   side", but no bench raised BLH: blh_off holds it low throughout. A scratch copy of the new
   blh_settle bench (BLH raised 5 us into a 400 us run from the operating point with BLH low, at
   every corner, 0 and 3 nA, on the tree of commit aea4912) showed that the preset's correction
   lifts OUT to 4 to 19 mV above its target in the 250 ns range and 6 to 70 mV in the 1 us
   range, and that in the
   1 us range OUT then passes V1RF by 2 to 6 mV, as after a RANGE change, and the last
   millivolts come back in the slow direction. OUT stays within 1 mV after 3.3 to 15.6 us
   (250 ns) and 46.5 to 79.7 us (1 us, longest at slow_cold and 3 nA). The docs now say so, and
   the row blh_raise_settle (at most 200 us, as range_switch_settle) holds it at tt, slow_cold
   and slow_hot, the three corners where the scratch run was longest. The bench's 100 ns step
   gave the same figures within 0.1 us as 20 ns at tt in the 1 us range (signoff sim).

CI over its 30 minutes
   With the new rows the whole run of signoff/slota.toml took 31.7 minutes on eight cores
   (signoff run at 7aac78e), and CI would have taken about 34. The start-up bench had run 1 ms at
   a 20 ns step, 6 to 7 minutes a corner, and the RANGE-switch bench 84 us at 5 ns. Each of the
   slow benches was run again at a coarser maximum step and kept where it gave the same figure
   (signoff sim at tt and the worst corners, same cells):

   - startup at 500 ns: 283.95 us at tt and 440.15 us at slow_hot against 283.95 and 440.16 us,
     the same 20 fC gain, about a sixth of the time. The pulse's breakpoints and the truncation
     error give the pulse its own fine steps.
   - range_settle at 100 ns: 69.79 against 69.70 us at tt, 83.11 against 82.99 us at slow_cold.
   - range_switch at 20 ns: the same settling and excursion. The peak error moves within 0.2
     points (0.209% at 5 ns, 0.001% at 10 ns and 0.001% at 20 ns, fast_cold, 1 us to 250 ns),
     so the finer step was no more exact, against a 2% row.
   - undershoot at 50 ns: within 0.01 points of undershoot and 0.2% of peak.
   - blh_burst at 50 ns: the shift within 1 uV.

   Linearity and calibration at 5 ns in place of 2 ns saved too little to be worth it and were
   left alone.

Sixth pass: the model's modes
=============================

The model gained the baseline holder and the test charge, and its fit was rebuilt around them.
Runs named scratch here are ``python -m slota.model fit --compare`` at tt or ``signoff sim
signoff/slota.toml model`` at every corner, on the working tree while the fit was changed.

Shaper fitted without its loads
   The shaper's block run had neither the holder nor the top level's wire loads. With BLH high
   the holder's input pair, 2 x 40/2 um on OUT, loads the output pole, and the channel's 20 fC
   peak in the 1 us range was 0.46% lower and 8 ns later than with BLH low. The model bench read
   2.38% at tt in the 1 us range (CI run at 139682e). The shaper's runs now carry the holder and
   the top level's wire loads on their nets, read from cells/slota.spice.

Follower loaded differently in the amplifier run
   With the holder and the loads in place, the 1 us error was still 1.7% (scratch, tt). The
   amplifier run held X, so Cd drew no current from FOL once charged. In the channel the
   differentiator's output current flows through Cd for a microsecond, and the follower's
   0.90 kOhm output resistance drops FOL by 1 mV at 200 ns: FOL over CORE was 0.865 in the
   channel and 0.874 with X held (scratch probes of both). Putting that resistance in the
   shaper's run fixed the 1 us range (0.87%) and broke the 250 ns one (2.6%), where Rd is five
   times smaller and the resistance alone did not describe the follower. The blocks are now cut
   at SUM: the amplifier run drives the real differentiator, in the range being fitted, into a
   held SUM, and the shaper amplifier's run is driven with the current that SUM took. The
   errors at tt became 0.10% and 0.68%.

Pole-zero fit biased by its grid
   The fit of the follower, pole-zero and differentiator sampled the pulse's 12 ns on a 5 ns
   grid, which shifted it by some nanoseconds. On a made-up trace with a known answer the fit
   found tau_d 2.6% short. The grid now has 1 ns steps through the edge, each sample weighed by
   its step, and the charge is integrated on the run's own steps. The made-up case is now met
   to 0.03%.

Pole-zero tail traded for the edge
   After 40 fC in the 1 us range the model's OUT came back 0.17 mV low at 10 us with BLH low,
   where the channel's was flat (scratch, tt). The fit had traded the tail for the first
   0.5 us, leaving 3.2% of the reset's decay uncompensated against an over-compensating copy
   lag. The charge's drift over 4 to 10 us is now matched as one more residual that weighs as
   much as the whole curve, and the tail is flat to 0.02 mV.

Holder's current curve
   A logistic through the sink, the cap and the slope at the held level gave 157 nA at 2 mV
   above it against the holder's 57 nA (holder alone with OUT swept, tt, 1 us). The fast
   direction is exponential in the transconductor's output, which itself saturates, so the
   model now writes it as an exponential of a tanh, limited by its cap, and the fit bounds the
   shape so that it stays in double precision: at fast_hot an unbounded fit drifted to a pure
   exponential of 1e11 e-folds, and the model's OUT became NaN.

Holder's recovery after a pulse
   After 40 fC in the 1 us range the channel's OUT rose 0.32 mV above its baseline at 10 us,
   and a model with only the static curve rose 0.14 to 0.19 mV (scratch, tt). A probe of the
   holder showed why: while OUT is below the held level the transconductor's output rails, and
   it takes about 4 us to come back once OUT has returned, so the slow direction runs on and the
   hold node falls 1.6 mV instead of 0.9 mV. The model's fast direction now follows a control
   that falls with OUT at once and comes back at a limited rate from no lower than a depth,
   both fitted to the holder alone with OUT held 0.2 V low for 3 us and then 2 mV high. The
   model then gave 0.29 mV at tt.

Model's operating point lost at fast_cold
   In the 1 us range at fast_cold the model's operating point failed (singular matrix at the
   hold node, then every gmin and source step) and ngspice fell back on a transient operating
   point. The model then started with the hold node unsettled and OUT drifted by 0.08 mV/us, so
   its recovery read 2.49 mV against the channel's 0.61 mV. The holder's curves are flat below
   the held level, where Newton starts, and the hold node has no DC path of its own. The model
   now keeps a hundredth of each curve's small-signal slope where it is flat and leaks the hold
   node by 1 TOhm, which keeps the operating point unique and moves it by some nanovolts. The
   recovery then read 0.75 mV.

Shaper amplifier's run too short at the slow corners
   The first full run of the model bench stopped at slow_cold and slow_hot in the 1 us range:
   the fit wants 12 peaking times after the drive, 15 us at slow_hot, and the run gave 14 us.
   The runs now give 18 us.

Knee still too strong at fast_hot
   The knee is now fitted from two large pulses, 30 and 45 fC, with its sharpness free, and
   matches both CORE peaks in the amplifier run. At fast_hot it lands at 0.34 V with a
   sharpness of 5.4. The model's INL there is still 1.33% (250 ns) and 1.31% (1 us) against the
   transistors' 0.75% and 0.76% (make linearity at 1771ee3, run with -j 4): its peak at 40 fC
   lies 1.5% under the channel's, against 0.55% at 0.5 fC. CORE's peak is matched, but the
   model limits CORE as it goes and passes the limited CORE to the follower and the pole-zero,
   while in the channel what reaches SUM after a large pulse is bent less. Fitting the knee to
   the charge that reaches SUM in the same run, rather than to CORE's peak, is the next step;
   it is not done. The linearity row, judged on the transistors, and model_peak, at 20 fC, are
   not affected.

Rate runs stepped over pulses
   In the 1 us range at 1 kcps with BLH high, make rate read 19.5% of the pulses lost, where
   nothing can pile up. From 1.63 s on, ngspice had stepped over every pulse of the train with
   its 20 us steps, as if the source's breakpoints were gone, and the peak finder saw 384
   arrivals with no peak (make rate at 1771ee3). The same deck with trapezoidal integration in
   place of Gear, or with BLH low, kept every pulse; a 5 us maximum step did not help. The rate
   deck now integrates with the trapezoidal rule, and slota.rate fails a run that has no sample
   inside some pulse. That check then failed the run at 1 Mcps in the 250 ns range with BLH high,
where ngspice had stepped over 572 pulses with steps of some tens of nanoseconds (make rate at
eb6a25d). The largest step is now a hundredth of the mean gap between arrivals, 10 ns at
1 Mcps. Even so, the next make rate (at 3d4aa23) stepped over 1533 pulses in the 1 us range at
10 kcps with BLH low, at a 1 us largest step, which had passed in the two runs before. The same
deck at 0.5 us kept every pulse. A run that steps over a pulse is now repeated at half the step,
at most twice, and the record gives each run's largest step.

Records
-------

Record benches with no measurement
   The first trial runs of the supply-rejection and overload decks had no post line, and
   ``signoff sim`` reported for every run that no figure was printed. Nothing measured the runs,
   so a bad run could only have been caught later by the record's script. Each record bench now
   has a post line (``slota.supply measure``, ``slota.overload measure``) that prints its
   figures, and a failed measurement fails the run.

OUT held low after a large charge
   After a charge beyond the window CORE sits at VDD while IN comes back at a nearly constant
   rate, 2 pC in about 106 us at fast_hot, and OUT sits at a fixed level below its baseline
   until CORE leaves VDD: 4 us after 2 pC, 35 mV (250 ns) and 150 mV (1 us) low at fast_hot,
   and 109 and 474 mV low at tt. In the 1 us range at slow_cold OUT itself reaches its lower
   rail, for 16 us after 2 pC and 1.8 us after 400 fC (make overload at 4288422). Nothing was
   changed: the window is the specification's, and the datasheet gives the recovery times.

Repeated time stamps in the leakage runs
   The fixture's leakage source has a breakpoint at 10 us, where ngspice took several very small
   steps, and wrdata printed them as one time at ten digits, so slota.waveform refused the trace
   as a scale that does not increase. The leakage deck sets numdgt=15 before writing.

Leakage peak read high from one coarse run
   One 51 us run at a 20 ns largest step read the 250 ns range's peak up to 0.4% high and its
   undershoot up to 0.03 points high, where 1 ns and 0.5 ns agreed within 0.02% (scratch decks).
   The leakage deck now runs the pulse at 1 ns to 4 us and the tail at 50 ns to 51 us, and
   slota.leakage joins them at 4 us, where the two must agree within 0.1% of the peak.

Undershoot check too strict
   The first check wanted the undershoot's extreme before the last 5 us of the run and flagged
   17 points of a draft sweep, mostly BLH low at the slow corners, where the undershoot is below
   0.003% of the peak and still creeping up at 51 us. Longer windows moved such readings by at
   most 0.0005 points. The undershoot now counts as read when OUT lies within 0.05% of the peak
   over the last 5 us and any undershoot still growing grows by less than 0.01 points.
