WISREF start-up from a 10 us supply ramp, chopping
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 PWL(0 0 10u {vdd})

* 200 KHZ CLOCK FROM THE RAMPING SUPPLY
VCK ckdrive 0 PULSE(0 {vdd} 2.5u 2n 2n 2.498u 5u)

.control
save v(vdd) v(vref) v(xdut.xbody.run)
* At most 50 ns a step: at fast_hot the start-up latch releases RUN while VDD is still at 1.7 V, and from the
* 100 ns steps of the smooth ramp the solver stopped there with 'timestep too small'
tran 100n 320u 0 50n uic
wrdata startup.dat v(vdd) v(vref) v(xdut.xbody.run)
.endc
.end
