SLOTA BLH raised after a long time low, watched until OUT settles on the operating point with BLH high
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 blh_flip=5u
.option method=gear

* With BLH low the correction is off and the hold node is parked at the preset PG, so the
* transient starts from the operating point with BLH low, and OUT's target is the operating point
* with BLH high, which a baseline still on its way cannot pass for.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam blh_on = 1
alterparam blh_flips = 0
reset
op
let out = v(out)
print out > final.txt

alterparam blh_on = 0
alterparam blh_flips = 1
reset
* 100 ns is as coarse as the figure allows: 20 ns gave the same settling time within 0.1 us
* at tt in the 1 us range, at 0 and 3 nA.
* The window runs past the row's 200 us, so that an unsettled run scores more than the limit.
tran 100n 215u 0 100n
let out = v(out)
let blh = v(blh)
wrdata settle.txt out blh
.endc
.end
