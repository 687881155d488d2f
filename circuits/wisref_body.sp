.include wisref_core.sp
.include wisref_trim.sp
.include wisref_amp.sp
.include wisref_phase.sp
.include wisref_start.sp
.include wisref_filter.sp

* VBGA is the amplifier output and VBG the node that the core, filter and start-up sense see; VDDS and VBGS are
* the start-up circuit's supply and sense. The top joins each pair, and benches open them for the loop gain and
* the start-up currents.
.subckt wisref_body VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG VBGA VDDS VBGS
Xphase CLK P1 P1B P2 P2B VDD VSS wisref_phase
Xamp VA VB VBGA P1 P1B P2 P2B RUN VDD VSS wisref_amp
Xcore VBG VA tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 VSS wisref_core
Xtrim tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 TRIM3 TRIM2 TRIM1 TRIM0 VB VDD VSS wisref_trim
Xstart VBGS RUN VDDS VSS wisref_start
Xfilter VBG VREF VSS wisref_filter

* ESTIMATED WIRE LOADS
CW_P1 P1 VSS 30f
CW_P1B P1B VSS 30f
CW_P2 P2 VSS 30f
CW_P2B P2B VSS 30f
CW_RUN RUN VSS 15f
CW_VREF VREF VSS 20f
.ends wisref_body
