include = ["rows.toml"]

[[spec]]
name = "gain"
figure = "model.gain_db"
unit = "dB"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
