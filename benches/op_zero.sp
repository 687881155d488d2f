WISREF operating point solved from VBG = 0 with the clock held high, continued over temperature
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK HIGH, PHASE 2
.param chopphase=1
VCK ckdrive 0 0

* The loop starts at zero: VBG and VREF are guessed at 0 V and the core's nodes start there too, while the
* latches and bias cells are guessed in their working states. Guessed in their zero state as well (RUN low,
* latches held), they sent Newton off course at ff, 2.7 V, -40 C, and with no guesses at all at tt.
.include nodeset.sp
* The sweeps start at 25 C
.param celsius=25
.include dc_solver.sp
.nodeset v(vbg)=0 v(vref)=0 v(xdut.xbody.va)=0 v(xdut.xbody.vb)=0 v(xdut.xbody.tap0)=0 v(xdut.xbody.tap15)=0
.nodeset v(xdut.xbody.xcore.vcore)=0 v(xdut.xbody.xcore.vc)=0

.control
* Each sweep starts from zero at 25 C and follows the solution to the ends of the range. Solved from zero at
* -40 C directly, the extracted core's matrix turned singular at ff, 2.7 V.
save v(vref) v(vdd) v(xdut.xbody.run)
dc temp 25 125 5
wrdata op_zero_up.dat v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
dc temp 25 -40 -5
wrdata op_zero_down.dat v(vref)
let run_share = vecmin(v(xdut.xbody.run) / v(vdd))
print run_share
.endc
.end
