.subckt wisref_start VBG RUN VDD VSS

* PTAT CELL
* Self-heating is off in both npn: at 150 nA it is nil, and its thermal node stalls
* the transient at 125 C when the threshold switches.
XMP2 PGATE PGATE VDD VDD sg13_hv_pmos w=1u l=4u      ; long L holds the 1:1 mirror against the VDS difference
XMP1 TOPC PGATE VDD VDD sg13_hv_pmos w=1u l=4u
* XQ2's base sits on a high impedance, so its open-base rating (vce_max 1.6 V) limits its VCE. The cascode XMC
* holds its collector at TOP, near 0.9 V at every supply: XMCD carries the same current in the XQ1 branch and puts
* XMC's gate one matched VGS above TOP, and XMC's drain takes the rest of the supply.
XMCD TOPC TOPC TOP VSS sg13_hv_nmos w=1u l=2u         ; sized as XMC, so the two VGS match at equal currents
XMC PGATE TOPC COLL VSS sg13_hv_nmos w=1u l=2u        ; source and bulk as XMCD, so the body effect cancels too
XMB COLL KICK PGATE VDD sg13_hv_pmos w=0.3u l=0.45u   ; minimum switch: XQ2 reaches PGATE while KICK is low, as XMC's gate still floats
XQ2 COLL BASE EMIT VSS npn13G2 Nx=8 selft=0           ; 1:8 emitter ratio sets the PTAT step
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
* TOP is taken through a pair gated by ARMED and HOLD and BASE through a switch gated by RUN, so the old
* reference is let go before the new one is taken. An overlap would short R2. BASE is held through the
* firing delay because a floating THRESH rides up with TAIL on the MI2 gate.
XSW1A THRESH ARMED SPLIT1 VSS sg13_hv_nmos w=0.3u l=0.45u
XSW1B SPLIT1 HOLD TOP VSS sg13_hv_nmos w=0.3u l=0.45u
XSW2 THRESH RUN BASE VSS sg13_hv_nmos w=0.3u l=0.45u     ; minimum, THRESH draws no DC current

* COMPARATOR
XMT TAIL PGATE VDD VDD sg13_hv_pmos w=1u l=8u        ; half the cell current
XMI1 DECIDE VBG TAIL VDD sg13_hv_pmos w=2u l=2u      ; VBG sees this gate only
XMI2 MIRROR THRESH TAIL VDD sg13_hv_pmos w=2u l=2u
XMN3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=1u l=4u
XMN4 DECIDE MIRROR VSS VSS sg13_hv_nmos w=1u l=4u
XCD DRAG VDD cap_cmim w=5u l=5u                        ; drags DECIDE up with VDD so RUN starts low

* DRAG SWITCH
* XCD reaches DECIDE only while RUN is held low, and is shorted once released. Left on DECIDE, it lifts
* DECIDE on every fast supply step and fires the circuit again. The pairs connect on HOLD and cut on ARMED,
* so the charge of the shorted cap never lands on DECIDE during a release.
XDC1 DECIDE ARMED SPLIT3 VSS sg13_hv_nmos w=0.3u l=0.45u   ; minimum, passes only the drag current
XDC2 SPLIT3 HOLD DRAG VSS sg13_hv_nmos w=0.3u l=0.45u
XDS1 VDD ARMED SPLIT4 VDD sg13_hv_pmos w=0.3u l=0.45u      ; minimum, only holds DRAG at VDD
XDS2 SPLIT4 HOLD DRAG VDD sg13_hv_pmos w=0.3u l=0.45u

* OUTPUT
XMP5 RELEASED PGATE VDD VDD sg13_hv_pmos w=0.3u l=8u   ; current-source load, DECIDE only reaches TAIL and would leave an inverter half on
XMN5 RELEASED DECIDE VSS VSS sg13_hv_nmos w=1u l=1u

* FIRING DELAY
* ARMED rises on a starved current into XCA, so RUN falls only after DECIDE has stayed high for 1.5 to 2.5 us
* over the corners.
* Supply-step glitches and the VBG dip after a release are shorter. MN6 still pulls ARMED down at full drive,
* so a release is not delayed.
XMP9 LIMIT PGATE VDD VDD sg13_hv_pmos w=0.3u l=8u      ; same copy as MP5, about 23 nA at 27 C
XMP6 ARMED RELEASED LIMIT VDD sg13_hv_pmos w=0.5u l=0.45u
XCA ARMED VSS cap_cmim w=5u l=5u                        ; 37 fF, 2.2 us to the RUN trip at tt
XMN6 ARMED RELEASED VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* LIMIT carries nothing until the cell runs, and KICK stays low until then, so MP10 holds ARMED up on the
* supply ramp. When KICK lags a supply step, MN6 outdrives it.
XMP10 ARMED KICK VDD VDD sg13_hv_pmos w=0.5u l=0.45u   ; sized as MP6, lifts ARMED from about 1 V of supply

* RUN DRIVE
XMP7 RUN ARMED VDD VDD sg13_hv_pmos w=1u l=0.45u      ; drives the 20u/0.45u switch gate in the amplifier, about 50 fF
XMN7 RUN ARMED VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP8 HOLD RUN VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XMN8 HOLD RUN VSS VSS sg13_hv_nmos w=0.3u l=0.45u

.ends wisref_start
