SLOTA supply rejection, VDD to OUT from 100 Hz to 100 MHz, with the output noise and 1 fC gain at the same operating point
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 blh_on=1 q=1f tstart=2u
.csparam slow={range_slow}
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 fC gain, as in the noise benches of the same range
if slow > 0.5
  tran 2n 8u 0 2n
else
  tran 1n 4u 0 1n
end
let out = v(out)
wrdata pulse.txt out

noise v(out) isig dec 20 100 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

* The fixture's signal source carries ac 1, which must be dropped, or the run measures the
* 1 A signal source at IN.
alter isig acmag = 0
alter vdd acmag = 1
ac dec 20 100 100meg
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata supply.txt gain_re gain_im
.endc
.end
