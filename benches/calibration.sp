SLOTA test charge against a detector charge of 100 fF times the step, 250 ns range, and CAL_EN low
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 tstart=1u cal_on=1 cal_high=0 cal_low=0 cal_start=1u
.option method=gear

* ngspice reads cal_$step.txt as the variable "step.txt", so the braces close the name.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "step charge" > charges.txt
foreach step 0.05 0.2 0.4
  * CAL step from the step down to 0
  alterparam cal_on=1
  alterparam cal_high=$step
  alterparam q=0
  reset
  tran 1n 2.6u 0 2n
  let out = v(out)
  wrdata cal_{$step}.txt out

  * detector twin, CAL held at 0
  let charge = 100e-15 * $step
  echo "$step $&charge" >> charges.txt
  alterparam cal_high=0
  alterparam q=$&charge
  reset
  tran 1n 2.6u 0 2n
  let out = v(out)
  wrdata det_{$step}.txt out
end

* 0.4 V CAL step with CAL_EN low
alterparam cal_on=0
alterparam cal_high=0.4
alterparam q=0
reset
tran 1n 2.6u 0 2n
let out = v(out)
wrdata isolation.txt out

* 20 fC reference
alterparam cal_high=0
alterparam q=20e-15
reset
tran 1n 2.6u 0 2n
let out = v(out)
wrdata reference.txt out
.endc
.end
