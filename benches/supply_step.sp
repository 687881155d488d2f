WISREF supply steps from 2.7 to 3.6 V and back while chopping
.param vdd=3.3
.param vlow=2.7 vhigh=3.6
.param vref0=1.2
.param chopphase=0 chopping=0
.include ../circuits/wisref.sp
.include fixture.sp

* SUPPLY STEPS
* Up and back down with edges of 10 ns, 100 ns and 1 us, 20 us apart so that VREF shows each excursion whole.
VDD vdd 0 PWL(0 {vlow} 10u {vlow} 10.01u {vhigh} 30u {vhigh} 30.01u {vlow}
+ 50u {vlow} 50.1u {vhigh} 70u {vhigh} 70.1u {vlow}
+ 90u {vlow} 91u {vhigh} 110u {vhigh} 111u {vlow})

* 200 KHZ CLOCK THAT SWINGS THE STEPPED SUPPLY, HELD FOR THE OPERATING POINTS
VCK ckunit ckhold PULSE(0 1 2.5u 2n 2n 2.498u 5u)
VHOLD ckhold 0 {(1 - chopphase) * (1 - chopping)}
BCK ckdrive 0 V = v(vdd) * v(ckunit)

.include nodeset.sp
.param supply={vlow}
.include corner_guess.sp
.ic v(vref)={vref0}

.control
op
let first = v(vref)
alterparam chopphase=1
reset
op
let second = v(vref)
let first = op1.first
let dc_avg_v = (first + second) / 2
print first second dc_avg_v
* The transient starts in phase 2, from guesses set to its frozen point. From the corner's guesses its
* operating point, with VREF held at the average, fell back at ff, 2.7 V, -40 C and in mismatch samples.
set point = ""
.include guess_refresh.sp
alterparam chopping=1
alterparam vref0 = $&dc_avg_v
reset
save v(vdd) v(vref) v(xdut.xbody.run)
tran 50n 130u
wrdata supply_step.dat v(vdd) v(vref) v(xdut.xbody.run)
.endc
.end
