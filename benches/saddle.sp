WISREF start-up circuit on its half-released point, undisturbed and kicked
.param vdd=3.3 kick=0
.include ../circuits/wisref.sp
VDD vdd 0 {vdd}

* CLK LOW, PHASE 1
.param chopphase=0
VCK ckdrive 0 {vdd}
.include clock.sp

* REFERENCE WITH AMMETERS, 10 PF LOAD
XDUT vdd 0 clk vdd 0 0 0 vref vbg vbg vdds vbgs wisref_open
VSTART vdd vdds 0
VSENSE vbg vbgs 0
CLOAD vref 0 10p

* KICK INTO ARMED
* The source is a bench stimulus only. It reaches the inner node ARMED by its flattened name, because no port
* of the reference brings it out, and carries kick from 1 us to 2 us and nothing at the operating point.
IKICK 0 xdut.xbody.xstart.armed PWL(0 0 1u 0 1.01u {kick} 2u {kick} 2.01u 0)

.include nodeset.sp
.include corner_guess.sp

* HALF-RELEASED POINT AT FAST_HOT
* These guesses replace the released ones of nodeset.sp and fit fast_hot only. With ARMED and HOLD both part
* way, both drag pairs conduct, and the current from VDD through DRAG holds DECIDE near 0.4 V. Guessed with
* RUN, ARMED and DECIDE alone, the point went to gmin stepping, which ended released. The values are those of
* the cascoded start-up cell where a sweep of ARMED, forced by a source, crosses zero current (ARMED 1.6741 V).
* From them Newton fails too and gmin stepping ends released, so this run no longer reaches the point (open,
* signoff/pending: saddle_record); with the cell before its cascode it solved by plain Newton.
.nodeset v(xdut.xbody.run)=1.44446 v(xdut.xbody.xstart.armed)=1.67409 v(xdut.xbody.xstart.hold)=0.857584
.nodeset v(xdut.xbody.xstart.decide)=0.389633 v(xdut.xbody.xstart.released)=0.316965
.nodeset v(xdut.xbody.xstart.limit)=1.67796 v(xdut.xbody.xstart.kick)=3.59893 v(xdut.xbody.xstart.drag)=3.59531
.nodeset v(xdut.xbody.xstart.split4)=3.59726 v(xdut.xbody.xstart.split3)=0.391572
.nodeset v(xdut.xbody.xstart.split1)=0.460785 v(xdut.xbody.xstart.thresh)=0.460722
.nodeset v(xdut.xbody.xstart.top)=0.817983 v(xdut.xbody.xstart.topc)=1.56307 v(xdut.xbody.xstart.coll)=0.82329
.nodeset v(xdut.xbody.xstart.mid1)=0.728642 v(xdut.xbody.xstart.mid2)=0.639302 v(xdut.xbody.xstart.mid3)=0.549961
.nodeset v(xdut.xbody.xstart.emit)=0.074336 v(xdut.xbody.xstart.base)=0.46062 v(xdut.xbody.xstart.pgate)=2.84373
.nodeset v(xdut.xbody.xstart.mirror)=0.507612 v(xdut.xbody.xstart.tail)=1.70094

.control
* OPERATING POINT
op
let saddle_run_v = v(xdut.xbody.run)
let saddle_armed_v = v(xdut.xbody.xstart.armed)
let saddle_decide_v = v(xdut.xbody.xstart.decide)
let saddle_hold_v = v(xdut.xbody.xstart.hold)
let saddle_released_v = v(xdut.xbody.xstart.released)
let saddle_start_ua = abs(i(vstart)) * 1e6
let saddle_vbg_v = v(vbg)
print saddle_run_v saddle_armed_v saddle_decide_v saddle_hold_v saddle_released_v saddle_start_ua saddle_vbg_v
rusage time

* UNDISTURBED
* At long steps gear integration damps a fast unstable mode, so a run that holds shows no stability. Only a
* release under a kick counts, and the kick's edges are breakpoints, so a 1 us ceiling is enough for it.
save v(vdd) v(vbg) v(xdut.xbody.run) v(xdut.xbody.xstart.armed) i(vstart)
tran 1u 100u 0 1u
rusage trantime
let last = length(time) - 1
let quiet_end_us = time[last] * 1e6
let quiet_run_start_v = v(xdut.xbody.run)[0]
let quiet_run_end_v = v(xdut.xbody.run)[last]
let quiet_armed_end_v = v(xdut.xbody.xstart.armed)[last]
let quiet_start_end_ua = abs(i(vstart)[last]) * 1e6
let quiet_run_drift_v = vecmax(abs(v(xdut.xbody.run) - v(xdut.xbody.run)[0]))
let quiet_vbg_end_v = v(vbg)[last]
print quiet_end_us quiet_run_start_v quiet_run_end_v quiet_armed_end_v quiet_start_end_ua quiet_run_drift_v
print quiet_vbg_end_v

* KICK UP
alterparam kick = 0.2n
alterparam celsius = $temp
reset
save v(vdd) v(vbg) v(xdut.xbody.run) v(xdut.xbody.xstart.armed) i(vstart)
tran 1u 100u 0 1u
rusage trantime
let last = length(time) - 1
let released_level = 0.9 * v(vdd)[0]
meas tran up_run_rise when v(xdut.xbody.run)=$&released_level rise=1
let up_end_us = time[last] * 1e6
let up_run_start_v = v(xdut.xbody.run)[0]
let up_run_end_v = v(xdut.xbody.run)[last]
let up_armed_end_v = v(xdut.xbody.xstart.armed)[last]
let up_start_end_ua = abs(i(vstart)[last]) * 1e6
let up_run_lowest_v = vecmin(v(xdut.xbody.run))
let up_vbg_highest_v = vecmax(v(vbg))
let up_vbg_end_v = v(vbg)[last]
print up_end_us up_run_start_v up_run_end_v up_armed_end_v up_start_end_ua up_run_lowest_v up_vbg_highest_v
print up_vbg_end_v

* KICK DOWN
alterparam kick = -0.2n
alterparam celsius = $temp
reset
save v(vdd) v(vbg) v(xdut.xbody.run) v(xdut.xbody.xstart.armed) i(vstart)
tran 1u 100u 0 1u
rusage trantime
let last = length(time) - 1
let released_level = 0.9 * v(vdd)[0]
meas tran down_run_rise when v(xdut.xbody.run)=$&released_level rise=1
let down_end_us = time[last] * 1e6
let down_run_start_v = v(xdut.xbody.run)[0]
let down_run_end_v = v(xdut.xbody.run)[last]
let down_armed_end_v = v(xdut.xbody.xstart.armed)[last]
let down_start_end_ua = abs(i(vstart)[last]) * 1e6
let down_run_lowest_v = vecmin(v(xdut.xbody.run))
let down_vbg_highest_v = vecmax(v(vbg))
let down_vbg_end_v = v(vbg)[last]
print down_end_us down_run_start_v down_run_end_v down_armed_end_v down_start_end_ua down_run_lowest_v down_vbg_highest_v
print down_vbg_end_v
.endc
.end
