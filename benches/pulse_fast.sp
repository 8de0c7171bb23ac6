SLOTA pulse, 250 ns range, 20 fC
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=20f tstart=2u
* With the default reltol the operating point can leave CORE a millivolt off, and OUT then
* drifts through the first microseconds of the transient.
.option method=gear reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 1n
let out = v(out)
wrdata pulse.txt out
.endc
.end
