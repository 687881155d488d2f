WISREF start-up circuit current after release
.param vdd=3.3
.include ../circuits/wisref.sp
VDD vdd 0 {vdd}

* CLK LOW, PHASE 1
.param chopphase=0
VCK ckdrive 0 {vdd}
.include clock.sp

* REFERENCE WITH AMMETERS, 10 PF LOAD
XDUT vdd 0 clk vdd 0 0 0 vref vbg vbg vdds vbgs wisref_open
VSTART vdd vdds 0
VSENSE vbg vbgs 0
CLOAD vref 0 10p

.include nodeset.sp
.include corner_guess.sp

.control
op
let start_ua = abs(i(vstart)) * 1e6
let vbg_leak_na = abs(i(vsense)) * 1e9
let run_v = v(xdut.xbody.run)
let run_share = run_v / v(vdd)
print start_ua vbg_leak_na run_v run_share
.endc
.end
