include = "limits.toml"

[library]
cells = ["detector", "bigfet", "rdiode"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "detector"
layout = "build/gds/detector.gds"
extracted = "build/sim/detector.spice"

[[spec]]
name = "headroom"
figure = "standby.mp_headroom_mv"
min = 150
unit = "mV"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = -40
