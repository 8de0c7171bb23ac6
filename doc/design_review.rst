Design review
=============

The plan was read by reviewers who had no part in it, working by hand from the specification,
the plan and the kit's model files. Each finding below gives the case that failed, how serious it
was, what the design does about it and which bench or run covers it. Findings 1 to 11 come from
the first review of the plan. R2-1 and R2-2 are the two cases of a second review that held.
C1 to C6 come from the review of the first cut, which read its netlists, its CI logs, noise
summaries and spectra and ran one crossing. P1 to P6 come from the review of the revised plan.
F1 to F6 come from the review of the first release, which read its netlists, layout plot,
datasheet and records and ran scratch sweeps on a copy, and S1 to S5 from the review of the
second-release plan, by hand calculation. H1 to H6 come from the review of the second release,
which read its netlists and ran scratch sweeps on a copy, and E1 to E4 from the review of the
holder's planned repair, by hand.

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
     - range_switch at every corner, rows range_switch_peak and range_switch_excursion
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
   * - C1
     - The channel's noise was set behind the CSA. At 250 ns the shaper amplifier held 38% of the
       output noise power, Rd 12%, Ri 8% and the bias tree 9.5%, and 42% of the power lay above
       3 MHz. The 1 us row missed on the schematic at slow_hot (275.8 e) and fast_hot (255.9 e).
     - serious
     - A passive output pole after the shaper amplifier, outside its loop and switched with
       RANGE. N = 40 with Cd near 9.4 pF, so Rd and Ri fall. A quieter input pair. The noise
       benches print each group's share of the output noise power.
     - noise_fast and noise_slow at every corner, with the share figures
   * - C2
     - M4's measured thermal fraction was 1.09 against the 0.45 chosen, because the kit's
       nfet_01v8 gives about 2.4 times M1's white noise per unit of gm.
     - serious
     - M4 is degenerated by about 1.1 kOhm of res_high_po and runs near weak inversion, with a
       capacitor on its gate line so that the gate does not follow the source. The fraction
       counts M4 and its resistors together.
     - lambda figures of noise_fast and noise_slow, and the rows m4_thermal and m4_flicker of
       signoff/slota.toml
   * - C3
     - The top of the CSA window closed at fast_hot (VDD - CORE 0.33 V against 0.47 V for M6
       and M5), and linearity was 2.21% there and 2.05% at ff, 1.62 V, 85 C.
     - serious
     - M5 and M6 are wide and near weak inversion at 24 uA, with node B about 0.18 V below VDD.
     - linearity at every corner and at the crossings, the op bench's margins
   * - C4
     - The bias tree was a set of plain mirrors and added 9.5% (250 ns) and 17% (1 us) of the
       noise power. M1R's sink took its gate from IREF.
     - serious
     - One self-biased wide-swing cascoded reference, one cascoded output a branch, larger
       mirror devices, and gate-line filters whose capacitance was raised at a fixed time
       constant. The op bench prints every branch current.
     - the noise benches' bias share, the op bench at 1.62 and 1.98 V, startup
   * - C5
     - A failed .meas in the linearity bench's loop kept the previous charge's value, and the
       start-up bench's script repeated the locked gain band.
     - minor
     - A lost measure fails the run, and the start-up script reads the gain band from the
       locked limits.
     - linearity, startup, their pytest cases
   * - C6
     - No run had switched RANGE during operation, and the crossings outside CI had not been
       run.
     - minor
     - The range_switch bench and its rows, and make crossings with its recorded results.
     - range_switch at every corner; make crossings
   * - P1
     - Lowering If to raise Rf would put Mf and Mpz in weak inversion, where a 40 fC pulse
       multiplies their currents and Mpz falls short of N times Mf.
     - serious
     - If stays near 14 nA (at least 10 nA). VGF and VGP come from matched buffers.
     - linearity and undershoot at slow_cold, both ranges
   * - P2
     - The reset's noise target sat below its floor, about coth(l/2UT) times the leakage's.
     - serious
     - The reset is budgeted at 120 e at 1 us, and the schematic gate at 1 us is 225 e.
     - noise_slow at slow_hot
   * - P3
     - Single Mf units spread through the Mpz array would add a femtofarad of wiring on every
       Mf node and move the pole-zero ratio by several percent.
     - serious
     - Mf and Mf0 are whole series columns among the Mpz columns, each node local and
       row-aligned with its Mpz position. Each Mf inner node carries about 0.01 fF of wiring.
     - undershoot and undershoot_mismatch on the extracted core
   * - P4
     - The noise table left out the output pole's own kT/(Co + 2 pF).
     - minor
     - Co is 10 pF, so the pole adds about 22 e in both ranges.
     - the noise benches' shares
   * - P5
     - With the Mpz gate-to-well capacitance on CORE, 10 uA in the output branch would need
       about 170 ns to move it for 40 fC.
     - minor
     - The output branch runs at 24 uA.
     - linearity at 250 ns
   * - P6
     - A drawn array of some 1,700 units extracted one by one would make the start-up run
       about 15 minutes a corner.
     - minor
     - Mpz has 40 units a position and Magic extracts each unit, 610 devices in all. The
       start-up bench's maximum step is as coarse as its judged nodes allow.
     - CI wall time printed by .ci/run
   * - F1
     - The OUT baseline carried the pole-zero copy's N times the leakage through Ri (2.2 mV per nA
       at 250 ns, 9.2 mV per nA at 1 us), spread by 3.1 mV rms with mismatch and followed VDD
       below 10 kHz, about 30 times the noise at OUT for a threshold shared by a tile.
     - serious
     - The baseline holder (cells/baseline_holder.spice, pin BLH) servoes OUT to V1RF with a
       current into SUM, so X keeps IN's level. The fixture drives BLH high, so every row is met
       with the holder on.
     - baseline (baseline_leak), baseline_mismatch, blh_burst, and every other row with BLH high
   * - F2
     - VDD reached OUT at +19 dB near 1 MHz (250 ns) and +17 dB near 100 kHz (1 us), because M1's
       source is VDD while Cdet returns to VSS.
     - serious
     - No on-chip filter fits M1's current in the window. The supply record, the supply noise
       that keeps the noise budget and the application's remedy belong to the datasheet.
     - make supply (doc/records/supply_summary.csv) and the datasheet's supply note
   * - F3
     - The leakage range was unstated. The 20 fC peak held within 2% up to 3 nA at fast_hot and
       fell 6% at 5 nA.
     - minor
     - The fixture's leakage is a parameter (default 1 nA, shot-noise resistor 2kT/(qI), held at
       its 1 pA value with a scaled copy below that), and the channel states 0 to 3 nA.
     - baseline (leak_peak) at every corner, both ranges; make leakage to 20 nA at every
       corner, both ranges, BLH high and low
   * - F4
     - The model's knee was fitted from one large pulse, so its INL at fast_hot read 1.31%
       against the transistors' 0.77%.
     - minor
     - The knee and its sharpness are fitted from two large pulses (30 and 45 fC), and the
       model carries the holder and the test charge.
     - model_peak at every corner, the model bench's recovery figure, make linearity
   * - F5
     - make tran and make noise ran at any VDD and temperature, 3.3 V included, without a word. A
       negative charge (Q=-20f) gave argparse's "expected one argument", and VIEW=extracted
       before make pex only said that a file could not be read.
     - minor
     - slota.bench refuses a VDD outside 1.62 to 1.98 V or a temperature outside -20 to 85 C
       with a message that names the range, unless --outside-range (make ALLOW_OUTSIDE=1) is
       given. The Makefile passes --q=$(Q), and a charge that is not a positive number, -20f as
       well as garbage, is refused because electrons are given as a positive charge. A missing
       build/extracted/csa_core.spice asks for make pex first, with exit status 2 and no
       simulation.
     - tests/test_bench.py: test_outside_the_range_is_refused,
       test_both_limits_are_named_together, test_override_runs_outside_the_range,
       test_ends_of_the_range_are_accepted, test_charge_must_be_positive,
       test_negative_or_garbled_charge_stops_the_bench, test_missing_extraction_asks_for_make_pex
   * - F6
     - This table still listed finding 8's RANGE-switch run as not built, and the datasheet
       labelled the shaper amplifier's phase margin "extracted core" although the amplifier is a
       schematic.
     - minor
     - Finding 8 names the range_switch bench and its rows. slota/datasheet.py labels shaper_pm
       as the schematic shaper amplifier, with the core's view of the run around it.
     - the Covered by cell of finding 8; the shaper_pm view label in slota/datasheet.py, with
       test_shaper_margin_names_the_schematic_amplifier in tests/test_datasheet.py
   * - S1
     - Starting at the end of its range, the holder of the plan could not settle inside the
       500 us start-up row, with a unity-gain frequency under 1 kHz.
     - serious
     - The hold node is parked at a preset (REF less the buffer's gate-source voltage, less
       0.05 to 0.27 V) until REF has come up and a start-up delay of some 200 to 350 us has run
       out, so OUT starts a few millivolts above V1RF and settles in the fast direction. The
       sinks scale with RANGE, so the loop's unity-gain frequency is about the same in both
       ranges at each corner.
     - startup at every corner with BLH high; blh_loop (blh_pm) in both ranges at every corner
   * - S2
     - A class-A correction stage of plus and minus 0.5 uA would add 83 e at 1 us.
     - serious
     - The correction is a 1 MOhm poly resistor from a buffered hold voltage, spanning at least
       0.38 uA out of SUM and 0.33 uA into it at every corner. The transconductor's own noise
       reaches OUT inside the loop's bandwidth, so its tail runs at 1.6 uA.
     - noise_fast and noise_slow (blh_noise_share_250ns, blh_noise_share_1us); the enc rows
   * - S3
     - A transconductor whose linear range holds a 24 mV pulse acts as a linear high-pass, and a
       100 kcps train would raise the baseline by about 1 mV.
     - serious
     - The first stage's gain of about 60 narrows the linear range at OUT to about a millivolt.
       Above it the charging current grows exponentially up to 0.2 uA, and below it the hold
       node is discharged by a fixed sink of 3 to 14 nA, scaled with RANGE.
     - blh_burst
   * - S4
     - One 100 fF MIM unit moves by 13.9% at the cap corners and mismatches by 0.41% rms.
     - minor
     - Cinj is two Cf-sized units in series (cells/cal_inject.spice), and cal_match is taken on
       each sample's ratio of the CAL peak to its detector twin.
     - calibration (cal_ratio_typical, cal_ratio, cal_isolation), cal_match
   * - S5
     - The holder follows V1RF, so slow supply motion still moves the baseline one to one.
     - minor
     - The design claims no supply rejection from the holder.
     - make supply with BLH high and low
   * - H1
     - After a RANGE change from 250 ns to 1 us with BLH high, OUT sat 17 to 27 mV below its new
       baseline 20 us later and needed 297 to 696 us to come within 1 mV, because the two ranges
       need hold voltages 82 to 128 mV apart and that step lay in the holder's slow direction.
       range_switch_peak measures each pulse from its own baseline and missed it.
     - serious
     - The shaper amplifier's mirror takes M6's length and density, which brings its offset
       from 3.3 to 6.2 mV down to under 0.1 mV, so the ranges' hold voltages lie 14 to 29 mV
       apart. Each RANGE edge steps the hold node down by 115 to 146 mV (a one-way 0.5 uA sink
       for 4 to 6 us, timed by a poly and MIM RC), so the holder settles from the fast side.
     - range_switch_settle and range_switch_settle_leak (own rows, both directions); the
       datasheet's settling figures; the fault hold_off_phase; sum_offset_mv of the op bench
   * - H2
     - The start-up bench ran the 250 ns range only, and the holder's release is a timer whose
       length moves 1.7 times over the corners, so slow_hot kept 63 us in the 1 us range.
     - minor
     - Start-up runs in the 1 us range at the slow corners and at 0 and 3 nA. The release stays
       a timer: the lower preset costs a few microseconds of fast slew, and slow_hot keeps
       about 50 us in every start-up row. Releasing on the CSA being settled was not built.
     - startup_1us and startup_leak (own rows)
   * - H3
     - With the holder the 20 fC peak at fast_hot still falls 1.7% at 3 nA and 35% at 10 nA,
       because the reset's drop closes the top of the CSA window.
     - minor
     - None in this release, which is specified for 0 to 3 nA.
     - leak_peak at every corner; make leakage to 20 nA
   * - H4
     - VDD reaches OUT at +20 dB near 1 MHz with BLH high or low, and the holder leaves slow
       supply motion in place.
     - minor
     - As planned: the supply record and the datasheet's remedy.
     - make supply and the datasheet's supply note
   * - H5
     - Heavier trains and overload were run only on a copy: 300 kcps of 4.85 fC lifts the
       baseline about 1 mV, and 2 pC at fast_hot holds OUT off for 138 us.
     - minor
     - None in the circuit. The figures belong in the rate and overload records.
     - make rate with BLH high and low (baseline shift against rate) and make overload
   * - H6
     - blh_loop rebuilds the channel by hand to split the hold node, so it can drift from the
       top level.
     - minor
     - blh_loop says beside its copy that the top level is copied there, and it now carries
       every wire load of cells/slota.spice.
     - reading benches/blh_loop.sp against cells/slota.spice
   * - E1
     - The preset PG lay on the slow side from about 2 nA in the 1 us range, so start-up there
       at 3 nA took 670 us (slow_cold) and 728 us (slow_hot).
     - serious
     - PG is a replica of the buffer's gate-source voltage below REF, less 0.25 uA across
       1.2 MOhm of the correction resistor's poly, a correction of about 0.3 uA out of SUM at
       every corner, which is 56 to 245 mV of hold voltage below what 3 nA needs.
     - startup_leak, range_switch_settle_leak and blh_raise_settle (own rows)
   * - E2
     - Re-parking the hold node at the preset for a few microseconds does not reach it, and a
       longer park leaves a ramp under the next pulse. A hold node for each range goes stale
       with the leakage.
     - serious
     - The one-way timed sink of H1, with the fast direction held off while it runs.
     - range_switch_settle, range_switch_peak, the fault hold_off_phase
   * - E3
     - Trimming the amplifier's offset by halving M6's current density would pull shaper_pm
       below 55 deg.
     - minor
     - The mirror takes M6's length instead (two 45.7/1 um units a side). shaper_pm is at
       least 68.3 deg and the 250 ns ENC rose by 0.55 e at tt.
     - shaper_pm, enc_250ns
   * - E4
     - Ten settling runs of 250 us at a 5 ns step would push CI to about 32 minutes.
     - minor
     - The settling bench runs 215 us at a 100 ns step, and the start-up bench's step went
       from 20 to 500 ns, each giving the figure of the finer step.
     - CI wall time printed by .ci/run
   * - G1
     - Start-up rows named no band (the bench uses 5 mV), and the overload note missed OUT's
       brief first move above its baseline.
     - minor
     - The start-up rows give the 5 mV band, and the note names the move.
     - datasheet tests
