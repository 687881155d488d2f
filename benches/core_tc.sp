WISREF core alone over temperature
.param vdd=3.3
.include ../circuits/wisref_core.sp
VDD vdd 0 {vdd}

* CORE, TRIM CODE 1000
Xcore vbg va vb vdd 0 0 0 vdd 0 wisref_core

* Bench servo in place of the amplifier. Its 1.2 V offset removes the zero-current and negative solutions that
* a temperature sweep, which solves each point afresh, would otherwise land on; the servo error stays under 10 uV.
BSERVO vbg 0 V = min(max(1.2 + 1e4 * (V(va) - V(vb)), 0.6), 2.0)

.control
save vbg xcore.vcore
dc temp -40 125 5
wrdata core.dat v(vbg) v(xcore.vcore)
.endc
.end
