* SUPPLY AMMETERS
VIDD vdd vdut 0
VDDCK vdd vddck 0

* CLOCK DRIVER
RCK ckdrive ckgate 1k
XCKP clk ckgate vddck vddck sg13_hv_pmos w=2u l=0.45u ng=1
XCKN clk ckgate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* REFERENCE, TRIM CODE 1000, 10 PF LOAD
XDUT vdut 0 clk vdut 0 0 0 vref vbg wisref
CLOAD vref 0 10p
