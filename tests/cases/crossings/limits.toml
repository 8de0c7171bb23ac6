# test stand-in for a crossings configuration's include chain
include = "tests/cases/limits_gain.toml"

[[spec]]
name = "gain_typical_here"
figure = "pulse_fast.gain_mv_fc"
min = 4.5
corners = ["tt"]
reason = "a row of one corner"
