* SUPPLY AMMETER
VIDD vdd vdut 0

.include clock.sp

* REFERENCE, TRIM CODE 1000, 10 PF LOAD
* A deck that judges VREF unloaded sets cload=0 after this file.
.param cload=10p
XDUT vdut 0 clk vdut 0 0 0 vref vbg wisref
CLOAD vref 0 {cload}
