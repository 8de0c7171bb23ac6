# test stand-in for a limits file: two gain rows and one in another unit
kind = "models"

[[spec]]
name = "gain_typical"
corners = ["tt"]
figure = "pulse_fast.gain_mv_fc"
min = 4.5
max = 5.5
unit = "mV/fC"

[[spec]]
name = "gain"
figure = "pulse_fast.gain_mv_fc"
min = 3.75
max = 6.25
unit = "mV/fC"

[[spec]]
name = "tpeak"
figure = "pulse_fast.tpeak_ns"
min = 175
max = 350
unit = "ns"

[[spec]]
name = "gain_open"
figure = "pulse_fast.gain_mv_fc"
min = 3.75
unit = "mV/fC"
