WISREF output voltage, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
.include corner_guess.sp

.control
save v(vref) v(vbg) v(vdd) v(xdut.xbody.run)
op
let first = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
alterparam chopphase=1
reset
op
let second = v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
let first = op1.first
let vout_v = (first + second) / 2
let offset_mv = abs(first - second) * 500
print first second vout_v offset_mv
.endc
.end
