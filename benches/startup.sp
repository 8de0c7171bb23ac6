SLOTA start-up: 10 us ramp of VDD and IREF, 1 ms transient, then a 20 fC pulse
.include ../cells/slota.spice
.include fixture.spice
.param range_slow=0 q=20f tstart=1m leak_start=0
.option method=gear

* The DC values belong to the operating point, the ramps to the transient. The detector's
* leakage comes up with the supply.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref 0 iref dc 10u pwl(0 0 10u 10u)
rref iref 0 1meg
cref iref 0 2p

* Final values come from the operating point, so that a slow node cannot pass by drifting.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out = v(out)
let in_v1r = v(in) - v(xdut.v1r)
let core_in = v(xdut.core) - v(in)
let vgf = v(xdut.vgf)
print out in_v1r core_in vgf > final.txt
* The step is 500 ns, since OUT moves slowly while the holder settles, and the pulse's
* breakpoints and the truncation error give the 20 fC pulse its own fine steps. 20 ns gave the
* same settling time within 1 ns and the same gain.
tran 500n 1.006m 0 500n
let out = v(out)
let in_v1r = v(in) - v(xdut.v1r)
let core_in = v(xdut.core) - v(in)
let vgf = v(xdut.vgf)
wrdata startup.txt out in_v1r core_in vgf
.endc
.end
