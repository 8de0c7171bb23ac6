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
   The linearity bench gives 2.21% of full scale at fast_hot in the 250 ns range and 1.93% in
   the 1 us range, against 0.11% and 0.13% at tt (CI run of signoff run, schematic). The op
   bench puts CORE at 1.648 V with a = 0.364 V at fast_hot, so a 40 fC step of 0.2 V drives M5
   out of saturation (top margin -341 mV on BSIM's saturation voltage, signoff sim op). The top of the CSA
   window binds at fast_hot, as the window budget expected for a below about 0.47 V. The row is
   open in signoff/pending. Raising a at fast_hot, or lowering the headroom that M5 and M6 take,
   is the fix to try next.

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
