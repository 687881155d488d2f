.include wisref_body.sp

.subckt wisref VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG
Xbody VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG VBG VDD VBG wisref_body
.ends wisref

* The same body with the loop break and the start-up circuit's supply and sense brought out, for the loop-gain
* and start-up current benches
.subckt wisref_open VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG VBGA VDDS VBGS
Xbody VDD VSS CLK TRIM3 TRIM2 TRIM1 TRIM0 VREF VBG VBGA VDDS VBGS wisref_body
.ends wisref_open
