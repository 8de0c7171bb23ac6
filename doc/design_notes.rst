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
   Both treatments were measured in .noise with the scratch shaper. With the gate lines driven
   directly by the VGF and VGP buffers (decoupled) the channel gave 283 e and 290 e before the
   bias tree was filtered. With each line fed from its buffer through a pseudo-resistor (two
   diode-connected PMOS back to back, standard-Vt and then lvt), the reset carried no current
   and the CSA lost its gain, because nothing but leakage, and in ngspice gmin, sets the DC
   level of a line behind a pseudo-resistor. The decoupled treatment is kept. A high-impedance
   feed needs a resistor of about 100 MOhm with a defined DC path, which is not built.
