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

* VREF's density; VBG's, whose white floor the post fits from 1 to 50 kHz; and the filter's gain, which is
* VREF over VBG for any source, since VREF meets only the filter and the load
.control
noise v(vref) vdd dec 10 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(vbg) vdd dec 10 1k 100k
setplot noise3
wrdata noise_vbg.dat onoise_spectrum
ac dec 10 100 10k
let gain = mag(v(vref) / v(vbg))
wrdata filter.dat gain
.endc
.end
