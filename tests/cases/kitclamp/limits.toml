kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "pos_typical"
figure = "hbm_pos.vpeak_v"
max = 4.2
unit = "V"
corners = ["typical"]

[[spec]]
name = "pos_peak"
figure = "hbm_pos.vpeak_v"
max = 4.5
unit = "V"

[[spec]]
name = "pos_stretch"
figure = "hbm_pos.vpeak_v"
max = 1.0
unit = "V"
stretch = true

[[spec]]
name = "neg_peak"
figure = "hbm_neg.vpeak_v"
max = 3.0
unit = "V"

[[spec]]
name = "on_time"
figure = "ramp.t_on_ns"
min = 500
unit = "ns"

[[spec]]
name = "release"
figure = "ramp.t_release_us"
max = 5
unit = "us"

[[spec]]
name = "powerup"
figure = "powerup.ipeak_ua"
max = 100
unit = "uA"

[[spec]]
name = "lift"
figure = "step.gate_lift_mv"
max = 300
unit = "mV"

[[spec]]
name = "recovery"
figure = "step.t_recover_us"
max = 2
unit = "us"

[[spec]]
name = "standby_typical"
figure = "standby.istandby_na"
max = 300
unit = "nA"
corners = ["typical"]

[[spec]]
name = "standby_mismatch"
figure = "standby.istandby_na"
max = 100
unit = "nA"
corners = ["typical"]
samples = 30

[[spec]]
name = "standby_fast_hot"
figure = "standby.istandby_na"
max = 40000
unit = "nA"
corners = ["fast_hot"]

[[spec]]
name = "model"
figure = "model.error_pct"
max = 10
unit = "%"
