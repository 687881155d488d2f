WISREF start-up with the clock held low and held high
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp

* 10 US SUPPLY RAMP
* Steps of 20 ns or less through the ramp and the release, 100 ns after them. With 100 ns throughout, mismatch
* samples at slow_cold stopped mid-ramp with 'timestep too small' at a core bipolar.
.include ramp_fine.sp

* CLK HELD LOW IN PHASE 1 (THE DRIVER INPUT FOLLOWS THE SUPPLY), HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 PWL(0 0 10u {vdd * (1 - chopphase)})

* CHARGE TOLERANCE
* With 100 ns steps through the ramp, three mismatch samples at slow_cold (5, 7 and 18) stopped there at ngspice's
* own 1e-14 C and another (4) at 1e-16. With the fine ramp and 1e-16 all 20 ran through. The chopped benches keep
* 1e-14, which halves the time points at their clock edges.
.option chgtol=1e-16

* IN-BAND FLAG FOR THE END OF THE RUN
BINBAND inband 0 V = (abs(v(vref) - v(vbg)) < 0.008 * v(vbg)) && (time > 20u) ? 1 : 0

.control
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
