WISREF core alone over temperature
.param vdd=3.3
.include ../circuits/wisref_core.sp

* CORE, TRIM CODE 1000
* The trim tree carries no DC current, so VB is tap 8 itself.
Xcore vbg va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 wisref_core

* Bench servo in place of the amplifier. Its 1.2 V offset removes the zero-current and negative solutions that
* a temperature sweep, which solves each point afresh, would otherwise land on; the servo error stays under 10 uV.
* Its ceiling is the stage-2 load's, 0.3 V under the supply.
BSERVO vbg 0 V = min(max(1.2 + 1e4 * (V(va) - V(tap8)), 0.6), {vdd - 0.3})

.include dc_solver.sp

.control
save vbg xcore.vcore
dc temp -40 125 5
wrdata core.dat v(vbg) v(xcore.vcore)
.endc
.end
