WISREF line regulation, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
* The sweep starts at 2.7 V
.param supply=2.7
.include corner_guess.sp
.include dc_solver.sp

.control
save v(vref) v(vdd) v(xdut.xbody.run)
dc vdd 2.7 3.6 0.1
let first = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
alterparam chopphase=1
reset
dc vdd 2.7 3.6 0.1
let second = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
let first = dc1.first
wrdata line.dat first second
.endc
.end
