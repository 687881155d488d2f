* cells of the test netlist
.subckt cell VDD VSS OUT
XQA col base emit VSS npn13G2 Nx=8 selft=0   ; the pair's wide device
XQB base base VSS VSS
+ npn13G2 Nx=1 selft=0
XR1 emit VSS VSS rppd w=0.5u l=50u b=13
RL VDD col 1meg
.ends cell

.subckt top VDD VSS OUT
Xcell VDD VSS OUT cell
XQD OUT OUT VSS VSS npn13G2 Nx=1
.ends top
