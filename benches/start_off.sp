WISREF start-up circuit current after release
.param vdd=3.3
.include ../circuits/wisref.sp
VDD vdd 0 {vdd}

* The top level with the start-up circuit's supply and sense pins brought out for ammeters
.subckt wisref_probed VDD VSS CLK VREF VBG VDDS VBGS
Xphase CLK P1 P1B P2 P2B VDD VSS wisref_phase
Xamp VA VB VBG P1 P1B P2 P2B RUN VDD VSS wisref_amp
Xcore VBG VA VB VDD VSS VSS VSS VDD VSS wisref_core
Xstart VBGS RUN VDDS VSS wisref_start
Xfilter VBG VREF VSS wisref_filter
CW_P1 P1 VSS 30f
CW_P1B P1B VSS 30f
CW_P2 P2 VSS 30f
CW_P2B P2B VSS 30f
CW_RUN RUN VSS 15f
CW_VREF VREF VSS 20f
.ends wisref_probed

* CLOCK DRIVER, CLK LOW, PHASE 1
.param chopphase=0
VDDCK vdd vddck 0
VCK ckdrive 0 {vdd}
RCK ckdrive ckgate 1k
XCKP clk ckgate vddck vddck sg13_hv_pmos w=2u l=0.45u ng=1
XCKN clk ckgate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* REFERENCE WITH AMMETERS, 10 PF LOAD
XDUT vdd 0 clk vref vbg vdds vbgs wisref_probed
VSTART vdd vdds 0
VSENSE vbg vbgs 0
CLOAD vref 0 10p

.param vbgguess=1.2
.include nodeset.sp

.control
op
let start_ua = abs(i(vstart)) * 1e6
let vbg_leak_na = abs(i(vsense)) * 1e9
let run_v = v(xdut.run)
print start_ua vbg_leak_na run_v
.endc
.end
