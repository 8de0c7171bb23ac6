SLOTA 0.2 V test charge against a 20 fC detector charge, 250 ns range
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 tstart=1u cal_on=1 cal_high=0.2 cal_low=0 cal_start=1u
.option method=gear

* The mismatch of a sample holds across reset, so both runs see the same injector.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "step charge" > charges.txt

* CAL step from 0.2 V down to 0
tran 1n 2.6u 0 2n
let out = v(out)
wrdata cal_0.2.txt out

* detector twin, CAL held at 0
let charge = 100e-15 * 0.2
echo "0.2 $&charge" >> charges.txt
alterparam cal_high=0
alterparam q=$&charge
reset
tran 1n 2.6u 0 2n
let out = v(out)
wrdata det_0.2.txt out
.endc
.end
