.subckt wisref_start VBG RUN VDD VSS

* PTAT CELL
* Self-heating is off in both npn: at 150 nA it is nil, and its thermal node stalls
* the transient at 125 C when the threshold switches.
XMP2 PGATE PGATE VDD VDD sg13_hv_pmos w=1u l=4u      ; long L holds the 1:1 mirror against the VDS difference
XMP1 TOP PGATE VDD VDD sg13_hv_pmos w=1u l=4u
XQ2 PGATE BASE EMIT VSS npn13G2 Nx=8 selft=0          ; 1:8 emitter ratio sets the PTAT step
XQ1 BASE BASE VSS VSS npn13G2 Nx=1 selft=0
XR1 EMIT VSS VSS rppd w=0.5u l=50u b=13               ; 57 mV over 365 kOhm, about 155 nA at 27 C
XR2A TOP MID1 VSS rppd w=0.5u l=50u b=16              ; R2 = 4.7 R1 puts TOP near 0.9 V
XR2B MID1 MID2 VSS rppd w=0.5u l=50u b=16
XR2C MID2 MID3 VSS rppd w=0.5u l=50u b=16
XR2D MID3 BASE VSS rppd w=0.5u l=50u b=16

* CELL START
XMSU KICK PGATE VDD VDD sg13_hv_pmos w=0.3u l=8u     ; 1/8 copy of the cell current, lifts KICK once running
XMSD KICK VSS VSS VSS sg13_hv_nmos w=2u l=0.45u      ; off-state leak only, keeps KICK low while the cell is off
XCS KICK VSS cap_cmim w=5u l=5u                        ; holds KICK low during the supply ramp
XMST BASE KICK VDD VDD sg13_hv_pmos w=0.3u l=4u      ; injects into BASE until the cell runs

* THRESHOLD SELECT
* Each switch is a series pair gated by an early and a late output stage, so the
* old reference is let go before the new one is taken. An overlap would short R2.
XSW1A THRESH ARMED SPLIT1 VSS sg13_hv_nmos w=0.3u l=0.45u
XSW1B SPLIT1 HOLD TOP VSS sg13_hv_nmos w=0.3u l=0.45u
XSW2A THRESH RELEASED SPLIT2 VSS sg13_hv_nmos w=0.3u l=0.45u
XSW2B SPLIT2 RUN BASE VSS sg13_hv_nmos w=0.3u l=0.45u

* COMPARATOR
XMT TAIL PGATE VDD VDD sg13_hv_pmos w=1u l=8u        ; half the cell current
XMI1 DECIDE VBG TAIL VDD sg13_hv_pmos w=2u l=2u      ; VBG sees this gate only
XMI2 MIRROR THRESH TAIL VDD sg13_hv_pmos w=2u l=2u
XMN3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=1u l=4u
XMN4 DECIDE MIRROR VSS VSS sg13_hv_nmos w=1u l=4u
XCD DECIDE VDD cap_cmim w=5u l=5u                      ; drags DECIDE up with VDD so RUN starts low

* OUTPUT
XMP5 RELEASED PGATE VDD VDD sg13_hv_pmos w=0.3u l=8u   ; current-source load, DECIDE only reaches TAIL and would leave an inverter half on
XMN5 RELEASED DECIDE VSS VSS sg13_hv_nmos w=1u l=1u
XMP6 ARMED RELEASED VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XMN6 ARMED RELEASED VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP7 RUN ARMED VDD VDD sg13_hv_pmos w=1u l=0.45u      ; drives the 20u/0.45u switch gate in the amplifier, about 50 fF
XMN7 RUN ARMED VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP8 HOLD RUN VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XMN8 HOLD RUN VSS VSS sg13_hv_nmos w=0.3u l=0.45u

.ends wisref_start
