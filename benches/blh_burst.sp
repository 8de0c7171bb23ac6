SLOTA baseline holder through a 100 kcps train of 4.85 fC, 250 ns range
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 qburst=4.85f tfirst=10u period=10u
.option method=gear

* train, shaped as the fixture's pulse and taking charge out of IN as it does
iburst in 0 dc 0 pulse(0 {qburst/10n} {tfirst} 2n 2n 8n {period})

* The 50 ns maximum step keeps the baseline between pulses exact and the peaks only roughly,
* which is enough because the post script reads the baseline alone. At 20 ns the shift read
* within 1 uV.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 312u 0 50n
let out = v(out)
wrdata burst.txt out
.endc
.end
