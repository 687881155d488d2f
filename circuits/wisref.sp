.include wisref_core.sp
.include wisref_amp.sp
.include wisref_phase.sp
.include wisref_start.sp
.include wisref_filter.sp

.subckt wisref VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG
Xphase CLK P1 P1B P2 P2B VDD VSS wisref_phase
Xamp VA VB VBG P1 P1B P2 P2B RUN VDD VSS wisref_amp
Xcore VBG VA VB TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS wisref_core
Xstart VBG RUN VDD VSS wisref_start
Xfilter VBG VREF VSS wisref_filter

* ESTIMATED WIRE LOADS
CW_P1 P1 VSS 30f
CW_P1B P1B VSS 30f
CW_P2 P2 VSS 30f
CW_P2B P2B VSS 30f
CW_RUN RUN VSS 15f
CW_VREF VREF VSS 20f
.ends wisref
