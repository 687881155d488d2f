kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "core_tempco"
figure = "core.tc_ppm"
max = 60
unit = "ppm/C"

[[spec]]
name = "lu_b_margin"
figure = "rule_margins.lu_b_margin_um"
min = 0
unit = "um"
corners = ["tt"]
