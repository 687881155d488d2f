WISREF start-up from a 10 us supply ramp, chopping
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp

* 10 US SUPPLY RAMP
* Steps of 20 ns or less through the ramp and the release, as in the held start-ups. With the plain ramp at ngspice's
* own 1e-14 C the run at tt stopped mid-ramp with 'timestep too small' at a core bipolar.
.include ramp_fine.sp
.option chgtol=1e-16

* 200 KHZ CLOCK FROM THE RAMPING SUPPLY
VCK ckdrive 0 PULSE(0 {vdd} 2.5u 2n 2n 2.498u 5u)

* IN-BAND FLAG FOR THE END OF THE RUN
BINBAND inband 0 V = (abs(v(vref) - v(vbg)) < 0.008 * v(vbg)) && (time > 20u) ? 1 : 0

.control
.include npn_nodes.sp
save v(vdd) v(vref) v(xdut.xbody.run) v(vbg) v(inband)
save $npn_nodes
* At most 50 ns a step: at fast_hot the start-up latch releases RUN while VDD is still at 1.7 V, and from the
* 100 ns steps of the smooth ramp the solver stopped there with 'timestep too small'
let tstop = 320u
stop when v(inband) > 0.5
tran 100n 320u 0 50n uic
.include settled_stop.sp
wrdata startup.dat v(vdd) v(vref) v(xdut.xbody.run) v(vbg)
set npn_tag = startup
.include npn_write.sp
.endc
.end
