WISREF supply steps from 2.7 to 3.6 V and back while chopping
.param vdd=3.3
.param vlow=2.7 vhigh=3.6
.param vref0=1.2
.param chopphase=0 chopping=0
.include ../circuits/wisref.sp
.include fixture.sp

* VREF UNLOADED
* The pins allow 0 to 10 pF, and without a load the filter's time constant is shortest, so VREF moves most.
.param cload=0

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
.param supply={vlow} celsius=25
.include dc_solver.sp
.ic v(vref)={vref0}

.control
* Both frozen phases solved at the corner's temperature from 25 C (phase_points.sp). The transient starts in
* phase 2, from guesses set to that phase's solved point, with VREF alone held at the average. Solved directly
* at the corner, the operating points needed gmin stepping, which ran for over 30 minutes at slow_cold.
.include phase_points.sp
let dc_avg_v = (first + second) / 2
print first second dc_avg_v
setplot $p2plot
.include guess_refresh.sp
alterparam chopping=1
alterparam vref0 = $&dc_avg_v
reset
.include tran_solver.sp
save v(vdd) v(vref) v(xdut.xbody.run)
tran 50n 130u
wrdata supply_step.dat v(vdd) v(vref) v(xdut.xbody.run)
.endc
.end
