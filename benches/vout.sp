WISREF output voltage, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.param vbgguess=1.2
.include nodeset.sp

.control
save v(vref) v(vbg) v(vdd)
op
let first = v(vref)
alterparam chopphase=1
reset
op
let second = v(vref)
let first = op1.first
let vout_v = (first + second) / 2
let offset_mv = abs(first - second) * 500
print first second vout_v offset_mv
.endc
.end
