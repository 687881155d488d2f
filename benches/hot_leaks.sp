WISREF junction leakage into the core and VBG at 125 C
.param vdd=3.3
.include ../circuits/wisref_trim.sp
.include ../circuits/wisref_start.sp
VDD vdd 0 {vdd}

* TRIM TREE AT CODE 1000, TAPS AT THEIR 125 C VOLTAGES
* The taps step by I2 times one tap segment (about 0.3 mV) around VB, which sits near 0.47 V at 125 C.
.param vtap8=0.472 vstep=0.3m
VT0 tap0 0 {vtap8 - 8 * vstep}
VT1 tap1 0 {vtap8 - 7 * vstep}
VT2 tap2 0 {vtap8 - 6 * vstep}
VT3 tap3 0 {vtap8 - 5 * vstep}
VT4 tap4 0 {vtap8 - 4 * vstep}
VT5 tap5 0 {vtap8 - 3 * vstep}
VT6 tap6 0 {vtap8 - 2 * vstep}
VT7 tap7 0 {vtap8 - vstep}
VT8 tap8 0 {vtap8}
VT9 tap9 0 {vtap8 + vstep}
VT10 tap10 0 {vtap8 + 2 * vstep}
VT11 tap11 0 {vtap8 + 3 * vstep}
VT12 tap12 0 {vtap8 + 4 * vstep}
VT13 tap13 0 {vtap8 + 5 * vstep}
VT14 tap14 0 {vtap8 + 6 * vstep}
VT15 tap15 0 {vtap8 + 7 * vstep}
Xtrim tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd 0 0 0 vb vdd 0 wisref_trim

* START-UP CIRCUIT SENSING A SETTLED VBG
VSENSE vbg 0 1.21
Xstart vbg run vdd 0 wisref_start
.nodeset v(run)={vdd} v(xstart.released)={vdd} v(xstart.kick)={vdd} v(xstart.armed)=0 v(xstart.hold)=0

.control
dc temp 125 125 1
let trim_leak_na = (i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5) + i(vt6) + i(vt7) + i(vt8) + i(vt9) + i(vt10) + i(vt11) + i(vt12) + i(vt13) + i(vt14) + i(vt15)) * 1e9
let start_leak_na = -i(vsense) * 1e9
let start_run_share = v(run) / v(vdd)
print trim_leak_na start_leak_na start_run_share
.endc
.end
