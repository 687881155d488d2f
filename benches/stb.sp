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
.param celsius=25

.control
* Each phase is solved at the corner's temperature from 25 C (phase_points.sp), and its AC runs start from
* guesses set to that point. Solved directly at ff, 2.7 V, -40 C, the operating point fell back on ngspice's
* transient one.
.include phase_points.sp

* PHASE 1
setplot $p1plot
let last = length(v(vref)) - 1
set point = "[$&last]"
.include guess_refresh.sp
alterparam chopphase=0
reset
save vbg vbga xdut.xbody.va xdut.xbody.vb vinj#branch
ac dec 20 0.1 100meg
set a1 = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg
set a2 = $curplot

* PHASE 2
setplot $p2plot
let last = length(v(vref)) - 1
set point = "[$&last]"
.include guess_refresh.sp
alterparam chopphase=1
reset
save vbg vbga xdut.xbody.va xdut.xbody.vb vinj#branch
ac dec 20 0.1 100meg
set a3 = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg
set a4 = $curplot

* INJECTION RATIOS
* The AC plots are named by the $curplot of each run, since the sweeps before them share the plots' count
let voltage1 = -{$a1}.vbga / {$a1}.vbg
let current1 = {$a2}.vinj#branch / (1 - {$a2}.vinj#branch)
let beta1 = ({$a1}.xdut.xbody.va - {$a1}.xdut.xbody.vb) / {$a1}.vbg
let voltage2 = -{$a3}.vbga / {$a3}.vbg
let current2 = {$a4}.vinj#branch / (1 - {$a4}.vinj#branch)
let beta2 = ({$a3}.xdut.xbody.va - {$a3}.xdut.xbody.vb) / {$a3}.vbg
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
