SLOTA overload, one large charge with the holder on, watched until OUT has settled
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=2p tstart=5u max_step=50n
.csparam step={max_step}
.option method=gear

* The operating point is the settled holder, so 5 us before the pulse shows a flat baseline.
* OUT needs up to some 140 us to come back, and the run goes on to 500 us after the pulse so
* that a slower recovery is still seen to stay in its band.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 50 ns step is as fine as the figures need: 10 ns (--at max_step=10n) at fast_hot and
* slow_cold, 2 pC, both ranges, gave the same recovery and rail times within 0.1 us, the same
* overshoot within 2 uV and the same peak within 1 mV.
tran $&step 505u 0 $&step
let out = v(out)
let in = v(in)
let core = v(xdut.core)
let vdd = v(vdd)
wrdata overload.txt out in core vdd
.endc
.end
