SLOTA 20 fC pulse in both ranges with BLH low
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=20f tstart=2u blh_on=0
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 250 ns range
tran 2n 8u 0 2n
let out = v(out)
wrdata fast.txt out

* 1 us range
alterparam range_slow=1
reset
tran 2n 8u 0 2n
let out = v(out)
wrdata slow.txt out
.endc
.end
