[[spec]]
name = "on_time"
figure = "ramp.t_on_ns"
min = 500
unit = "ns"
about = "on-time | of the 10 ns ramp"

[[spec]]
name = "release"
figure = "ramp.t_release_us"
max = 5
unit = "us"

[[spec]]
name = "standby_mismatch"
figure = "standby.istandby_na"
max = 300
unit = "nA"
samples = 30

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
