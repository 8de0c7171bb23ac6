SLOTA undershoot after a 40 fC pulse, 50 us window
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=40f tstart=2u
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The tail is slow, so a 50 ns maximum step serves: at 20 ns the undershoot read within
* 0.01 points and the peak within 0.2%.
tran 5n 52u 0 50n
let out = v(out)
wrdata pulse.txt out
.endc
.end
