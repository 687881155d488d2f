WISREF loop gain at VBG in each frozen phase, voltage and current injection
.param vdd=3.3
.include ../circuits/wisref.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}
.include clock.sp

* REFERENCE, INJECTION AT THE BREAK, 10 PF LOAD
XDUT vdd 0 clk vdd 0 0 0 vref vbg vbga vdd vbg wisref_open
VINJ vbg vbga DC 0 AC 1
IINJ 0 vbg DC 0 AC 0
CLOAD vref 0 10p

.include nodeset.sp
.include corner_guess.sp

.control
save vbg vbga xdut.xbody.va xdut.xbody.vb vinj#branch

* PHASE 1
ac dec 20 0.1 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg

* PHASE 2
alterparam chopphase=1
reset
save vbg vbga xdut.xbody.va xdut.xbody.vb vinj#branch
ac dec 20 0.1 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg

* INJECTION RATIOS
let voltage1 = -ac1.vbga / ac1.vbg
let current1 = ac2.vinj#branch / (1 - ac2.vinj#branch)
let beta1 = (ac1.xdut.xbody.va - ac1.xdut.xbody.vb) / ac1.vbg
let voltage2 = -ac3.vbga / ac3.vbg
let current2 = ac4.vinj#branch / (1 - ac4.vinj#branch)
let beta2 = (ac3.xdut.xbody.va - ac3.xdut.xbody.vb) / ac3.vbg
let v1re = real(voltage1)
let v1im = imag(voltage1)
let c1re = real(current1)
let c1im = imag(current1)
let b1re = real(beta1)
let b1im = imag(beta1)
let v2re = real(voltage2)
let v2im = imag(voltage2)
let c2re = real(current2)
let c2im = imag(current2)
let b2re = real(beta2)
let b2im = imag(beta2)
wrdata stb1.dat v1re v1im c1re c1im b1re b1im
wrdata stb2.dat v2re v2im c2re c2im b2re b2im
.endc
.end
