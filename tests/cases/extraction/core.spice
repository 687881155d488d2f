* core, extracted by Magic
.subckt core VBG VA VSS
X0 VBG net_1 VSS rppd l=14u w=1u b=0
X1 VA VA VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
Cw0 VSS net_body 2.4e-15
Cw1 net_body VA 1.7e-16
Cw2 VBG VA 1e-16
Rfloat0 net_body 0 1e15
.ends core
