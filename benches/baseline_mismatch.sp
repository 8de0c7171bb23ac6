SLOTA baseline holder offset, OUT against V1RF after a settled transient, 250 ns range
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0
.option method=gear

* A failed meas leaves whatever its vector held before, so both are preset to a value that
* OUT and V1RF can never take, and the figures are printed only once both were found.
.control
set num_threads=1
tran 20n 3u
let out_end = -1
let v1rf_end = -1
meas tran out_end find v(out) at=3u
meas tran v1rf_end find v(xdut.v1rf) at=3u
if out_end < 0 | v1rf_end < 0
  echo "Error: the final OUT or V1RF measure failed"
else
  let holder_offset_mv = 1000 * (out_end - v1rf_end)
  let out_mv = 1000 * out_end
  let v1rf_mv = 1000 * v1rf_end
  print holder_offset_mv out_mv v1rf_mv
end
.endc
.end
