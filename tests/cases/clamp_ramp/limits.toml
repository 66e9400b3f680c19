# written for tests/test_clamp_ramp_table.py
[[spec]]
name = "ramp_on_time"
figure = "ramp.t_on_ns"
min = 500
unit = "ns"

[[spec]]
name = "ramp_release"
figure = "ramp.t_release_us"
max = 5
unit = "us"
