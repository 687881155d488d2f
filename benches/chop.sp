WISREF chopped transient into 10 pF from the frozen-phase average
.param vdd=3.3
.param vref0=1.2
.param chopphase=0 chopping=0
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* 200 KHZ CLOCK, HELD BY VHOLD IN EITHER PHASE FOR THE OPERATING POINTS
VCK ckdrive ckhold PULSE(0 {vdd} 2.5u 2n 2n 2.498u 5u)
VHOLD ckhold 0 {vdd * (1 - chopphase) * (1 - chopping)}

.include nodeset.sp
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
save v(vref) vidd#branch
tran 50n 60u
wrdata chop.dat v(vref) i(vidd)
.endc
.end
