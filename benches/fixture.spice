* SLOTA bench fixture: detector, reference, mode pins and output load around the channel
.param cdet=1p range_slow=0 q=20f tstart=2u leak=1n

xdut in out range blh cal cal_en iref vdd 0 slota

* With the default reltol the operating point can leave CORE a millivolt off, and OUT then
* drifts through the first microseconds of every transient.
.option reltol=1e-5

* The DC solver can otherwise settle with the reset off and IN pulled away through gmin by the
* leakage. The start-up bench shows that a real power-up reaches this state.
.nodeset v(in)={vdd-0.45} v(xdut.core)={vdd-0.42}

* detector, collecting electrons, so its charge and leakage leave IN
cdet in 0 {cdet}
isig in 0 dc 0 ac 1 pulse(0 {q/10n} {tstart} 2n 2n 8n)

* leakage with its shot noise 2qI
* ngspice current sources are silent, so the noise comes from a resistor with no DC across it,
* R = 2kT/(qI) at 300.15 K, whose short-circuit noise current 4kT/R is copied into IN. R grows
* in proportion to the absolute temperature (tc1 = 1/300.15), so the copy stays 2qI at every
* corner. Below 1 pA the resistor stays at its 1 pA value and the copy's gain falls as the
* square root of the leakage, so that no leakage gives no noise and no infinite resistor.
* leak_start is the leakage at t = 0, which the start-up bench sets to zero.
.param leak_start={leak} leak_floor={max(leak, 1p)}
ileak in 0 dc {leak} pwl(0 {leak_start} 10u {leak})
vleakshort leakhigh 0 0
rleakshot leakhigh leaklow {51.73meg*1n/leak_floor} tc1=3.3317e-3
vleaksense leaklow 0 0
fleak in 0 vleaksense {sqrt(leak/leak_floor)}

* RANGE through 1 kOhm with 1 ns edges, flipped at range_flip when range_flips is 1
.param range_flips=0 range_flip=0
vrange rangedrive 0 pulse({range_slow*vdd} {(range_slow + range_flips*(1 - 2*range_slow))*vdd} {range_flip} 1n 1n)
rrange rangedrive range 1k

* BLH through 1 kOhm with 1 ns edges, high unless blh_on is 0, flipped at blh_flip when
* blh_flips is 1
.param blh_on=1 blh_flips=0 blh_flip=0
vblh blhdrive 0 pulse({blh_on*vdd} {(blh_on + blh_flips*(1 - 2*blh_on))*vdd} {blh_flip} 1n 1n)
rblh blhdrive blh 1k

* test charge: CAL from the generator through 50 Ohm with 5 ns edges, stepping from cal_high
* to cal_low at cal_start, with CAL_EN through 1 kOhm, low unless cal_on is 1
.param cal_on=0 cal_high=0 cal_low=0 cal_start=2u
vcal caldrive 0 pulse({cal_high} {cal_low} {cal_start} 5n 5n 1)
rcal caldrive cal 50
vcalen calendrive 0 {cal_on*vdd}
rcalen calendrive cal_en 1k

* next stage
cout out 0 2p
