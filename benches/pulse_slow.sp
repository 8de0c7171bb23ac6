SLOTA pulse, 1 us range, 20 fC
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=1 q=20f tstart=2u
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 8u 0 2n
let out = v(out)
wrdata pulse.txt out
.endc
.end
