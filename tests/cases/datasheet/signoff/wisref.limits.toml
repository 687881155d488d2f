kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "vout"
figure = "vout.vout_v"
min = 1.14
max = 1.26
unit = "V"

[[spec]]
name = "tempco"
figure = "tempco.tc_ppm"
max = 60
unit = "ppm/C"

[[spec]]
name = "vout_sigma"
figure = "vout.vout_v"
samples = 3
statistic = "sigma"
max = 0.005
unit = "V"
corners = ["tt"]

[[spec]]
name = "line"
figure = "line.line_mv_per_v"
max = 3
unit = "mV/V"

[[spec]]
name = "ripple"
figure = "chop.ripple_mv"
max = 3
unit = "mV"

[[spec]]
name = "ripple_mismatch"
figure = "chop.ripple_mv"
samples = 3
max = 3
unit = "mV"
corners = ["tt"]

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 300
unit = "us"

[[spec]]
name = "supply_current"
figure = "chop.idd_ua"
max = 60
unit = "uA"
corners = ["tt"]

[[spec]]
name = "model"
figure = "model.vout_error_mv"
max = 1.5
unit = "mV"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.vn_1k_nv"
max = 400
unit = "nV/rtHz"
stretch = true
