SLOTA RANGE flipped with the channel running, 20 fC before and 20 us after the change
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=20f tstart=2u range_flips=1 range_flip=15u tafter=35u
.option method=gear

* second 20 fC pulse, in the new range
isigafter in 0 dc 0 pulse(0 {q/10n} {tafter} 2n 2n 8n)

* The first pulse of each run is the steady-state reference of the range that the run
* starts in, so the two runs together give both references and both directions.
* The pulses' breakpoints and the truncation error set their steps, so the maximum step is
* 20 ns. Against 5 ns the settling and excursion are the same and the peak error moves within
* 0.2 points, as it does between 5, 10 and 20 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 42u 0 20n
let out = v(out)
let range = v(range)
wrdata fast_to_slow.txt out range
alterparam range_slow=1
reset
tran 2n 42u 0 20n
let out = v(out)
let range = v(range)
wrdata slow_to_fast.txt out range
.endc
.end
