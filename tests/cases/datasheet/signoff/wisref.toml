include = "signoff/wisref.limits.toml"

[[spec]]
name = "amp_gain_1"
figure = "stb.gain1_db"
min = 80
unit = "dB"

[[spec]]
name = "vout_sigma_ends"
figure = "vout.vout_v"
samples = 3
statistic = "sigma"
max = 0.005
unit = "V"
corners = ["fast_hot"]
