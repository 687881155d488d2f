* SUPPLY AMMETER
VIDD vdd vdut 0

.include clock.sp

* REFERENCE, TRIM CODE 1000, 10 PF LOAD
XDUT vdut 0 clk vdut 0 0 0 vref vbg wisref
CLOAD vref 0 10p
