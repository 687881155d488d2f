WISREF operating point solved from VBG = 0 with the clock held high
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK HIGH, PHASE 2
.param chopphase=1
VCK ckdrive 0 0

* Guesses at zero, so the operating point must find its own way to the working point
.param vbgguess=0
.include nodeset.sp

.control
save v(vref) v(vbg)
op
let vout_zero_v = v(vref)
print vout_zero_v
.endc
.end
