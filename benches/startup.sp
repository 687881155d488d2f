WISREF start-up from a 10 us supply ramp, chopping
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 PWL(0 0 10u {vdd})

* 200 KHZ CLOCK FROM THE RAMPING SUPPLY
VCK ckdrive 0 PULSE(0 {vdd} 2.5u 2n 2n 2.498u 5u)

.control
save v(vdd) v(vref) v(xdut.xbody.run)
tran 100n 320u uic
wrdata startup.dat v(vdd) v(vref) v(xdut.xbody.run)
.endc
.end
