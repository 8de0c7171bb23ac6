SLOTA idle power, from a transient
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 tstart=2u
.option method=gear

* the bench reference's 10 uA counts as drawn from VDD
.control
set num_threads=1
tran 5n 4u 0 5n
meas tran supply_current avg i(vdd) from=2u to=4u
meas tran supply_volts avg v(vdd) from=2u to=4u
let power_mw = (10e-6 - supply_current) * supply_volts * 1000
print power_mw
.endc
.end
