* CLOCK DRIVER
* A kit inverter behind 1 kohm gives CLK real edges and a full supply swing. Its supply has its own ammeter,
* so the reference's current excludes it.
VDDCK vdd vddck 0
RCK ckdrive ckgate 1k
XCKP clk ckgate vddck vddck sg13_hv_pmos w=2u l=0.45u ng=1
XCKN clk ckgate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
