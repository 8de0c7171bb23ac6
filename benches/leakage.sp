SLOTA 20 fC pulse against detector leakage, with its undershoot over a 50 us tail
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param q=20f tstart=1u
.option method=gear

* leak, range_slow and blh_on come from signoff sim --at. The operating point is the settled
* state with BLH high or low, so 1 us before the pulse is enough.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The leakage source's breakpoint at 10 us leaves steps that print alike at ten digits.
set numdgt=15
save out

* The pulse and its tail run separately, and slota.leakage joins them at 4 us. A single run at
* 20 ns read the 250 ns range's peak 0.4% high and its undershoot up to 0.03 points high, while
* 0.5 ns moved the peak by at most 0.02% from this 1 ns run. Against one 5 ns run to 51 us, the
* joined runs read the undershoot within 0.002 points at nine of the slowest and largest tails
* (slow_cold, slow_hot, fast_cold and fast_hot, 0 to 15 nA), and a 20 ns tail gave the same
* within 0.001 points. At the same points a 200 us window, at 20 ns, moved it by at most 0.0005
* points.

* pulse
tran 1n 4u 0 1n
wrdata pulse.txt out

* tail
tran 5n 51u 0 50n
wrdata tail.txt out
.endc
.end
