WISREF start-up with the clock held low and held high
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp

* 10 US SUPPLY RAMP
VDD vdd 0 PWL(0 0 10u {vdd})

* CLK HELD LOW IN PHASE 1 (THE DRIVER INPUT FOLLOWS THE SUPPLY), HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 PWL(0 0 10u {vdd * (1 - chopphase)})

* CHARGE TOLERANCE
* Three mismatch samples at slow_cold (5, 7 and 18) stopped mid-ramp with 'timestep too small' at a core bipolar
* with ngspice's own 1e-14 C, and ran through at 1e-16. The chopped benches keep 1e-14, which halves the time points
* at their clock edges.
.option chgtol=1e-16

* IN-BAND FLAG FOR THE END OF THE RUN
BINBAND inband 0 V = (abs(v(vref) - v(vbg)) < 0.008 * v(vbg)) && (time > 20u) ? 1 : 0

.control
* Steps of at most 100 ns. At -40 C a mismatch sample stalled mid-ramp with steps of 250 ns, and in four samples
* at slow_cold 100 ns gave the settling times of 20 ns steps within 0.1 us and their final VREF within 10 uV.
let tstop = 300u
save v(vdd) v(vref) v(xdut.xbody.run) v(vbg) v(inband)
stop when v(inband) > 0.5
tran 100n 300u 0 100n uic
.include settled_stop.sp
wrdata hold_low.dat v(vdd) v(vref) v(xdut.xbody.run) v(vbg)
alterparam chopphase=1
reset
save v(vdd) v(vref) v(xdut.xbody.run) v(vbg) v(inband)
stop when v(inband) > 0.5
tran 100n 300u 0 100n uic
.include settled_stop.sp
wrdata hold_high.dat v(vdd) v(vref) v(xdut.xbody.run) v(vbg)
.endc
.end
