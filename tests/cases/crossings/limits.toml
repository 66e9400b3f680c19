kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "on_time"
figure = "ramp.t_on_ns"
min = 500
unit = "ns"
about = "time the clamp | sinks 10 mA"

[[spec]]
name = "release"
figure = "ramp.t_release_us"
max = 5
unit = "us"

[[spec]]
name = "leak_typical"
figure = "standby.istandby_na"
max = 300
unit = "nA"
corners = ["tt"]
reason = "typical corner alone"
about = "standby current at typical"

[[spec]]
name = "leak_mismatch"
figure = "standby.istandby_na"
max = 300
unit = "nA"
corners = ["tt"]
samples = 30
reason = "typical corner alone, under mismatch"

[[spec]]
name = "peak_stretch"
figure = "hbm_pos.vpeak_v"
max = 4
unit = "V"
stretch = true
about = "stretch: peak clamp voltage"

[[spec]]
name = "detector_area"
figure = "papwell_detector.area_um2"
max = 1000
unit = "um2"
