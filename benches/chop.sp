WISREF chopped transient into its load from the frozen-phase average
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
.param celsius=25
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
* A current tolerance ten times tighter than the configuration's: at 1e-11 A, mismatch sample 8 at tt stopped
* 26 ns after the clock edge at 10 us with 'timestep too small' at a core bipolar, once the start-up cell had
* its cascode, and a 1 fF change on one node of that cell carried it; at 1e-12 A it runs through at the same cost.
option abstol=1e-12
save v(vref) v(vbg) vidd#branch
tran 50n 25u
wrdata chop.dat v(vref) i(vidd) v(vbg)
.endc
.end
