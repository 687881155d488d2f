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

* VREF's density; VBG's, whose white floor the post fits from 1 to 50 kHz; and the filter's gain, VREF over VBG,
* which is the filter's transfer for any source, since VREF meets only the filter and the load. ngspice's input
* noise is the output noise over the gain from VDD, so the gain is read from the two noise runs, without an AC
* run and its operating point (each takes gmin stepping at slow_cold and fast_hot, about 25 s).
.control
* each noise run makes a spectrum plot and an integrated one, so the spectra are noise1 and noise3
noise v(vref) vdd dec 10 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(vbg) vdd dec 10 10 100k
setplot noise3
wrdata noise_vbg.dat onoise_spectrum
let gain = noise1.onoise_spectrum / noise1.inoise_spectrum / (onoise_spectrum / inoise_spectrum)
wrdata filter.dat gain
.endc
.end
