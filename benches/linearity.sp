SLOTA linearity, eight charges from 0.5 to 40 fC in one session
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=20f tstart=1u
.option method=gear

* A meas window outside the run gives 0 with no error, so the peak is the least value of the
* whole run. A failed find leaves no vector in the new plot, the echo then writes the charge
* alone, and slota.inl refuses the ragged table.
.control
set num_threads=1
echo "charge peak" > peaks.txt
foreach charge 0.5e-15 1e-15 2e-15 5e-15 10e-15 20e-15 30e-15 40e-15
  alterparam q=$charge
  reset
  tran 2n 3.5u 0 2n
  meas tran baseline find v(out) at=0.99u
  let lowest = vecmin(v(out))
  let amplitude = baseline - lowest
  echo "$charge $&amplitude" >> peaks.txt
end
.endc
.end
