WISREF output noise, phase 1 frozen (estimate)
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd} AC 1

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
.include corner_guess.sp

.control
noise v(vref) vdd dec 10 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
