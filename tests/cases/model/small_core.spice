* small core in the form of the extraction: unit counts R4 2, R5 3, R2A 1, R2B 5, R3 2, Q1 1, Q2 8
.subckt wisref_core VBG VA tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 VSS
X0 VSS VSS VSS rppd l=14u w=1u b=0
X1 VBG net_7_2 VSS rppd l=14u w=1u b=0
X2 net_7_2 vcore_x VSS rppd l=14u w=1u b=0
X3 vcore_x net_3_1 VSS rppd l=14u w=1u b=0
X4 net_3_1 net_4_1 VSS rppd l=14u w=1u b=0
X5 net_4_1 VSS VSS rppd l=14u w=1u b=0
X6 vcore_x VA VSS rppd l=14u w=1u b=0
X7 vcore_x net_b0 VSS rppd l=14u w=1u b=0
X8 net_b0 net_b1 VSS rppd l=14u w=1u b=0
X9 net_b1 net_b2 VSS rppd l=14u w=1u b=0
X10 net_b2 net_b3 VSS rppd l=14u w=1u b=0
X11 net_b3 tap15 VSS rppd l=14u w=1u b=0
X12 tap15 tap14 VSS rppd l=0.53u w=1u b=0
X13 tap14 tap13 VSS rppd l=0.53u w=1u b=0
X14 tap13 tap12 VSS rppd l=0.53u w=1u b=0
X15 tap12 tap11 VSS rppd l=0.53u w=1u b=0
X16 tap11 tap10 VSS rppd l=0.53u w=1u b=0
X17 tap10 tap9 VSS rppd l=0.53u w=1u b=0
X18 tap9 tap8 VSS rppd l=0.53u w=1u b=0
X19 tap8 tap7 VSS rppd l=0.53u w=1u b=0
X20 tap7 tap6 VSS rppd l=0.53u w=1u b=0
X21 tap6 tap5 VSS rppd l=0.53u w=1u b=0
X22 tap5 tap4 VSS rppd l=0.53u w=1u b=0
X23 tap4 tap3 VSS rppd l=0.53u w=1u b=0
X24 tap3 tap2 VSS rppd l=0.53u w=1u b=0
X25 tap2 tap1 VSS rppd l=0.53u w=1u b=0
X26 tap1 tap0 VSS rppd l=0.53u w=1u b=0
X27 tap0 net_r3 VSS rppd l=14u w=1u b=0
X28 net_r3 vc VSS rppd l=14u w=1u b=0
X29 VA VA VSS VSS npn13g2 nx=1 selft=0
X30 vc vc VSS VSS npn13g2 nx=1 selft=0
X31 vc vc VSS VSS npn13g2 nx=1 selft=0
X32 vc vc VSS VSS npn13g2 nx=1 selft=0
X33 vc vc VSS VSS npn13g2 nx=1 selft=0
X34 vc vc VSS VSS npn13g2 nx=1 selft=0
X35 vc vc VSS VSS npn13g2 nx=1 selft=0
X36 vc vc VSS VSS npn13g2 nx=1 selft=0
X37 vc vc VSS VSS npn13g2 nx=1 selft=0
Cw0 VA VSS 1.6e-13
Cw1 vc VSS 2.1e-13
.ends
