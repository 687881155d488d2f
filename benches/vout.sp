WISREF output voltage, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

* Each phase is solved at 25 C and followed to the corner's temperature by phase_points.sp
.include nodeset.sp
.param celsius=25
.include dc_solver.sp

.control
.include phase_points.sp
let run_share = run_first
print run_share
let run_share = run_second
print run_share
let vout_v = (first + second) / 2
let offset_mv = abs(first - second) * 500
print first second vout_v offset_mv
.endc
.end
