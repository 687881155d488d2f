.subckt wisref_curv VBG VQ3 VC VREP VDD VSS

* OTA BIAS
* The tail gate is on VSS, so the OTA also runs at VBG = 0 V and holds G high there
XMT TAIL VSS VDD VDD sg13_hv_pmos w=0.3u l=85u ng=1       ; about 0.28 uA at tt, 0.16 uA at slow_cold

* INPUT PAIR
* The pair bulk is on VDD. Its body effect lifts TAIL by about 0.5 V, so the pair stays saturated above the
* 1 V loads when VBG is 0 V.
XMA NA VBG TAIL VDD sg13_hv_pmos w=20u l=4u ng=2          ; weak inversion, gm/ID 24
XMB NB VR TAIL VDD sg13_hv_pmos w=20u l=4u ng=2

* PUSH-PULL OUTPUT
* P4 is 20 % wider than P3, an offset of about -6 mV that lowers I3 by 0.5 %. With VBG at 0 V the loop then
* rails G high. Without it, P4 falls into triode as G rises, and the loop settled with VR at +5 mV, which is
* 5 nA into VQ3 at fast_hot.
XNA NA NA VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1          ; gm/ID 5 against the pair's 24
XNB NB NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
XN3 P3 NA VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
XN1 G NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
XP3 P3 P3 VDD VDD sg13_hv_pmos w=0.5u l=15u ng=1          ; short, keeps the push pole well above the crossing
XP4 G P3 VDD VDD sg13_hv_pmos w=0.6u l=15u ng=1           ; push 1.2 times the pull
XCC G VDD cap_cmim w=51.6u l=51.6u                        ; 4 pF, with the mirror gates the dominant pole, below R_VI's own

* V-TO-I
* R_VI alone sets I3, and its length retunes it. The degeneration resistors take 0.9 V of the mirror's
* headroom. A MOS mirror without them, of the same headroom, was 15 % noisier at 1 kHz.
XRS1 VDD S1 VSS rppd w=0.5u l=346u b=11                   ; 2.2 MOhm, keeps M1's transconductance times R_VI near 1.3
XM1 VR G S1 VDD sg13_hv_pmos w=16u l=20u ng=2             ; long against flicker
XRVI VR VSS VSS rppd w=0.5u l=137.8u b=39                 ; R_VI 2.85 MOhm, 0.42 uA at tt, narrow for a fast VR pole

* I3 OUTPUT
* Four times M1, so I3 is 1.7 uA into the 32 Q3 instances of ten emitters, Q2's density
XRS2 VDD S2 VSS rppd w=0.5u l=86.5u b=11                  ; 0.55 MOhm, a quarter of RS1
XM2 VQ3 G S2 VDD sg13_hv_pmos w=64u l=20u ng=8

* LEAKAGE RETURN
* Narrow units keep the outputs' GIDL and drain junction leakage, which the diode at its low VSD lacks, near
* 1 % of the return at 125 C. At 1 um width they added 2 %.
XMR VREP VREP VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1      ; diode for the 8 replica units, long against DIBL
XMRC VC VREP VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 m=31  ; 256 Q2 units, against 32.2 measured with m=32
XMRQ VQ3 VREP VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 m=20 ; 32 Q3 instances, each leaks five units' worth

.ends wisref_curv
