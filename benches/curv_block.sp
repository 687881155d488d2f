WISREF curvature branch wisref_curv on its own
.param vdd=3.3
.include ../circuits/wisref_curv.sp

* SUPPLY AND VBG
* VBG steps by 10 mV at 5 us in the transient only
VDD vsup 0 {vdd}
VBG vbg 0 dc 1.213 ac 1 pulse(1.213 1.223 5u 10n 10n 1 2)
XDUT vbg q3port vc vrep vsup 0 wisref_curv

* Q3 ARRAY
VQ3M q3port vq3 0
XQ3_1 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_2 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_3 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_4 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_5 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_6 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_7 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_8 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_9 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_10 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_11 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_12 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_13 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_14 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_15 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_16 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_17 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_18 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_19 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_20 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_21 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_22 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_23 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_24 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_25 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_26 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_27 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_28 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_29 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_30 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_31 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
XQ3_32 vq3 vq3 0 0 npn13G2 Nx=10 selft=0
HQ3 nq3 0 VQ3M 1

* REPLICA
VREPM vrep vrepa 0
XQR_1 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_2 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_3 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_4 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_5 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_6 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_7 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0
XQR_8 vrepa vrepa vrepa 0 npn13G2 Nx=1 selft=0

* Q2 NODE
VCS vc 0 0.5

.control
* I3 NOISE
* Run before the save lists, which would leave out the noise vectors
noise v(nq3) vbg lin 1 1k 1k
let in_1k_pa = onoise_spectrum * 1e12
print in_1k_pa

save v(vq3) v(vrep) v(vbg) v(xdut.tail) v(xdut.na) v(xdut.nb) v(xdut.p3) v(xdut.g) v(xdut.vr) v(xdut.s1) v(xdut.s2)
save i(vq3m) i(vdd) i(vcs) i(vrepm) @n.xdut.xmrq.nsg13_hv_pmos[ide]

* OPERATING POINT
* I3 is the VQ3 port current less the x4 leakage return, which is read at the drain of MRQ
op
let i3_ua = (i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]) * 1e6
let idd_ua = -i(vdd) * 1e6
let node_tail_v = v(xdut.tail)
let node_na_v = v(xdut.na)
let node_nb_v = v(xdut.nb)
let node_p3_v = v(xdut.p3)
let node_g_v = v(xdut.g)
let node_vr_v = v(xdut.vr)
let node_s1_v = v(xdut.s1)
let node_s2_v = v(xdut.s2)
let node_vq3_v = v(vq3)
let node_vrep_v = v(vrep)
print i3_ua idd_ua
print node_tail_v node_na_v node_nb_v node_p3_v node_g_v node_vr_v node_s1_v node_s2_v node_vq3_v node_vrep_v

* TEMPERATURE SWEEPS
* The sweeps run straight after the operating point. Started after the transient, the first point at -40 C was
* taken as converged with the replica drawing 1.2 uA, so the falling sweep must also reach the rising one.
* gmin is lowered to 1e-15 S here. At 1e-12 S each replica unit draws 1 pA per volt through gmin alone, which
* the x32 mirror returns as 0.7 nA at any temperature.
* reltol is tightened as well, so that the two directions agree to a part in 1e4 on the nanoampere returns.
option gmin=1e-15 reltol=1e-6
dc temp -40 125 5
let i3 = i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]
let return_vq3 = @n.xdut.xmrq.nsg13_hv_pmos[ide]
wrdata curv_temp.dat i3 i(vcs) return_vq3 i(vrepm)
dc temp 125 -40 -5
let i3 = i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]
let return_vq3 = @n.xdut.xmrq.nsg13_hv_pmos[ide]
wrdata curv_temp_down.dat i3 i(vcs) return_vq3 i(vrepm)
option gmin=1e-12 reltol=1e-4

* VBG AT ZERO
alter vbg dc = 0
op
let i3_zero_na = (i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]) * 1e9
print i3_zero_na
alter vbg dc = 1.213

* VBG SWEPT UP AND DOWN
dc vbg 0 1.3 0.01
let i3 = i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]
wrdata curv_up.dat i3
dc vbg 1.3 0 -0.01
let i3 = i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]
wrdata curv_down.dat i3

* VBG STEP
* The step stands in for a loop break, which VR inside the block does not allow. VR / VBG taken as L / (1 + L)
* misread the loop at low frequency in half the mismatch samples, because the OTA's common-mode gain is not small.
tran 20n 45u 0 50n
let i3 = i(vq3m) - @n.xdut.xmrq.nsg13_hv_pmos[ide]
wrdata curv_step.dat i3 v(vbg)

.endc
.end
