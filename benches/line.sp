WISREF line regulation, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
* The frozen phases are solved at 2.7 V, where the sweep starts
VDD vdd 0 2.7

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
* The sweep starts at 2.7 V
.param supply=2.7 celsius=25
.include dc_solver.sp

.control
* One nested sweep a phase: the supply from 2.7 to 3.6 V inside the temperature from 25 C to the corner's, in
* steps of 15 C or less, so that every supply point starts from a solved neighbour and the last ten points are
* the corner's. Solved directly at ff, 2.7 V, -40 C, the first point fell back on ngspice's transient
* operating point and failed, and so did a separate supply sweep after a temperature sweep, with or without
* guesses set to its last point.
let stride = 15
.include temp_steps.sp
.include npn_nodes.sp
save v(vref) v(vdd) v(xdut.xbody.run)
save $npn_nodes
dc vdd 2.7 3.6 0.1 temp 25 $&corner $&step
set l1plot = $curplot
set npn_tag = line1
.include npn_write.sp
let last = length(v(vref)) - 1
let first = v(vref)[last - 9, last]
let supply = v(vdd)[last - 9, last]
let run_share = vecmin(v(xdut.xbody.run)[last - 9, last] / v(vdd)[last - 9, last])
print run_share
alterparam chopphase=1
reset
save v(vref) v(vdd) v(xdut.xbody.run)
save $npn_nodes
dc vdd 2.7 3.6 0.1 temp 25 $&corner $&step
set npn_tag = line2
.include npn_write.sp
let last = length(v(vref)) - 1
let second = v(vref)[last - 9, last]
let run_share = vecmin(v(xdut.xbody.run)[last - 9, last] / v(vdd)[last - 9, last])
print run_share
set l2plot = $curplot
* the corner's ten points, against the supply as their scale
setplot new
let supply = {$l1plot}.supply
let first = {$l1plot}.first
let second = {$l2plot}.second
setscale supply
wrdata line.dat first second
.endc
.end
