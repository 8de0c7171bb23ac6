SLOTA baseline holder against leakage, 20 fC at 0, 1 and 3 nA in one session
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param q=20f tstart=1u
.option method=gear

* The range comes from the sign-off row through the fixture's range_slow. The operating point
* is the settled holder, so 1 us before the pulse is enough, and 2.5 us after it covers the peak.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* no leakage
alterparam leak=0
reset
tran 2n 3.5u 0 2n
let out = v(out)
wrdata leak_0.txt out

* 1 nA, the fixture's default
alterparam leak=1n
reset
tran 2n 3.5u 0 2n
let out = v(out)
wrdata leak_1.txt out

* 3 nA
alterparam leak=3n
reset
tran 2n 3.5u 0 2n
let out = v(out)
wrdata leak_3.txt out
.endc
.end
