WISREF start-up with the clock held low and held high
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp

* 10 US SUPPLY RAMP
VDD vdd 0 PWL(0 0 10u {vdd})

* CLK HELD LOW IN PHASE 1 (THE DRIVER INPUT FOLLOWS THE SUPPLY), HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 PWL(0 0 10u {vdd * (1 - chopphase)})

.control
* Steps of at most 20 ns: at -40 C some mismatch samples stalled mid-ramp with longer steps.
save v(vdd) v(vref) v(xdut.xbody.run)
tran 20n 300u 0 20n uic
wrdata hold_low.dat v(vdd) v(vref) v(xdut.xbody.run)
alterparam chopphase=1
reset
save v(vdd) v(vref) v(xdut.xbody.run)
tran 20n 300u 0 20n uic
wrdata hold_high.dat v(vdd) v(vref) v(xdut.xbody.run)
.endc
.end
