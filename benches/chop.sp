WISREF chopped transient into 10 pF from the frozen-phase average
.param vdd=3.3
.param vref0=1.2 vbg0=1.2
.param chopphase=0 chopping=0
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* 200 KHZ CLOCK, HELD BY VHOLD IN EITHER PHASE FOR THE OPERATING POINTS
VCK ckdrive ckhold PULSE(0 {vdd} 2.5u 2n 2n 2.498u 5u)
VHOLD ckhold 0 {vdd * (1 - chopphase) * (1 - chopping)}

.include nodeset.sp
.include corner_guess.sp
* VBG is held at its own phase-2 value, where the clock starts. With VREF alone held, the transient's
* operating point turned singular and fell back at ff, 2.7 V, -40 C, and VBG held at the average drove the
* first stage of a mismatched amplifier to its rail, which the filter then took periods to forget.
.ic v(vref)={vref0} v(vbg)={vbg0}

.control
save v(vref) vidd#branch
op
let first = v(vref)
alterparam chopphase=1
reset
op
let second = v(vref)
let first = op1.first
let dc_avg_v = (first + second) / 2
print first second dc_avg_v
alterparam chopping=1
alterparam vref0 = $&dc_avg_v
alterparam vbg0 = $&second
reset
tran 50n 60u
wrdata chop.dat v(vref) i(vidd)
.endc
.end
