Bench notes
===========

Failures met while building the RANGE-switch bench, the noise shares and the crossing runs,
each with its cause, its fix or the reason for none, and the run that shows it. Every figure is
from the schematic.

Crossings
---------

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
   15.3%. No fix was tried here, since the cells belong to the noise work of finding C1, and the
   case is listed in signoff/pending (make crossings).

Peaking time at ff with high passives
   The 250 ns range peaks at 335.8 ns at ff_highrc_hot against 350 ns, which is met with 4% to
   spare. It is noted because the extracted core will add capacitance at node X.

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
