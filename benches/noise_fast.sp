SLOTA noise, 250 ns range: 1 fC gain, then output noise
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=1f tstart=2u
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 1n
let out = v(out)
wrdata pulse.txt out

* one summary point, so that each device's integrated noise is printed
noise v(out) isig dec 20 1 1g 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > noise_summary.txt
.endc
.end
