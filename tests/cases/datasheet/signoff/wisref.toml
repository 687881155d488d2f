include = "signoff/wisref.limits.toml"

[[spec]]
name = "amp_gain_1"
figure = "stb.gain1_db"
min = 80
unit = "dB"
