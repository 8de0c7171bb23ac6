SLOTA RANGE change with the holder on, watched until OUT settles on the new range's operating point
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 range_flip=5u
.csparam range_from={range_slow}
.option method=gear

* OUT's target is the operating point of the new range, so a baseline that is still on its way
* cannot pass for settled. The transient then starts from the old range's operating point.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* .csparam is evaluated again on every reset, so the start is taken once
if range_from > 0.5
  set range_old = 1
  set range_new = 0
else
  set range_old = 0
  set range_new = 1
end
alterparam range_slow = $range_new
alterparam range_flips = 0
reset
op
let out = v(out)
print out > final.txt

* the shaper amplifier's input offset, in the new range
let sum_offset_mv = (v(xdut.sum) - v(xdut.v1rf)) * 1000
print sum_offset_mv

alterparam range_slow = $range_old
alterparam range_flips=1
reset
* 100 ns is as coarse as the figure allows: 20 ns gave the same settling time within 0.15 us.
* The window runs past the row's 200 us, so that an unsettled run scores more than the limit.
tran 100n 215u 0 100n
let out = v(out)
let range = v(range)
wrdata settle.txt out range
.endc
.end
