WISREF temperature coefficient, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
* The sweeps start at 25 C
.param celsius=25
.include dc_solver.sp

.control
* Each sweep starts at 25 C, near the guesses: a first point at -40 C fails to converge.
.include npn_nodes.sp
save v(vref) v(vdd) v(xdut.xbody.run)
save $npn_nodes
dc temp 25 125 5
set npn_tag = up1
.include npn_write.sp
let up1 = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
dc temp 25 -40 -5
set npn_tag = down1
.include npn_write.sp
let down1 = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
alterparam chopphase=1
reset
save v(vref) v(vdd) v(xdut.xbody.run)
save $npn_nodes
dc temp 25 125 5
set npn_tag = up2
.include npn_write.sp
let up1 = dc1.up1
let up2 = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
wrdata tempco_up.dat up1 up2
dc temp 25 -40 -5
set npn_tag = down2
.include npn_write.sp
let down1 = dc2.down1
let down2 = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
wrdata tempco_down.dat down1 down2
.endc
.end
