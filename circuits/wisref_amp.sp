.subckt wisref_amp VA VB VBG P1 P1B P2 P2B RUN VDD VSS

* BIAS FROM THE SUPPLY
XM8 PBIAS PBIAS VDD VDD sg13_hv_pmos w=3u l=2u ng=1       ; 1.25 uA unit, gm/ID 7.5
XRB PBIAS VSS VSS rppd w=0.5u l=125u b=29                 ; 1.93 MOhm, sets 1.25 uA from VDD
XM5 TAIL PBIAS VDD VDD sg13_hv_pmos w=12u l=2u ng=4       ; 4 units, 5 uA tail

* CASCODE BIAS
* A long diode alone sets CASC. Over a 200 kOhm resistor CASC lagged in gmin stepping and steered the
* start-up latch to a half-released point (RUN 1.1 V at fast_hot).
XM11 CASC PBIAS VDD VDD sg13_hv_pmos w=3u l=2u ng=1       ; 1 unit, 1.25 uA
XM10 CASC CASC VSS VSS sg13_hv_nmos w=1.9u l=8u ng=1      ; VGS 0.92 V, cascode VGS plus 0.25 V for M3 and M4

* INPUT CHOPPER
XS1 VA P1 G1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1         ; small, its charge pumped into VB is an offset
XS2 VB P1 G2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XS3 VA P2 G2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XS4 VB P2 G1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSD1 G1 P1B G1 VSS sg13_hv_nmos w=0.25u l=0.45u ng=1         ; half-size dummy for S1
XSD2 G1 P2B G1 VSS sg13_hv_nmos w=0.25u l=0.45u ng=1         ; half-size dummy for S4
XSD3 G2 P1B G2 VSS sg13_hv_nmos w=0.25u l=0.45u ng=1         ; half-size dummy for S2
XSD4 G2 P2B G2 VSS sg13_hv_nmos w=0.25u l=0.45u ng=1         ; half-size dummy for S3

* INPUT PAIR
XM1 N1 G1 TAIL TAIL sg13_hv_pmos w=250u l=4u ng=8         ; gm/ID 20, 49 uS, 1000 um2, long for output resistance
XM2 N2 G2 TAIL TAIL sg13_hv_pmos w=250u l=4u ng=8

* CHOPPED CASCODE MIRROR
* Phase 1 makes the M4 side the diode and hands N1 to OUT1, phase 2 the reverse.
* OUT1 floats on its own capacitance during non-overlap.
XM3 C1 NG VSS VSS sg13_hv_nmos w=26u l=4u ng=1            ; gm/ID 15, offset chopped, NG 0.63 V leaves the pair headroom at 125 C
XM4 C2 NG VSS VSS sg13_hv_nmos w=26u l=4u ng=1
XM3C N1 CASC C1 VSS sg13_hv_nmos w=34u l=2u ng=1          ; gm/ID 20, gm/gds 240
XM4C N2 CASC C2 VSS sg13_hv_nmos w=34u l=2u ng=1
XS5 N2 P1 NG VSS sg13_hv_nmos w=0.5u l=0.45u ng=1         ; no DC current, little charge at OUT1
XS6 N1 P1 OUT1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XS7 N1 P2 NG VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XS8 N2 P2 OUT1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* STAGE 2
* M6 is sized so OUT1 sits at NG. A gap leaves charge on OUT1 at every swap and shifts VBG (1.8 mV at 100 mV).
XM6 VBG OUT1 SRC VSS sg13_hv_nmos w=104u l=1u ng=8        ; VGS equal to NG at 20 uA, gm/ID 19.5
XM9 SRC RUN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2       ; run switch, few mV drop
XM7 VBG PBIAS VDD VDD sg13_hv_pmos w=96u l=2u ng=32       ; 32 units, 40 uA
* VBG load from the core, divider, filter and start-up gate is about 2 pF

* MILLER COMPENSATION
XCC OUT1 MZ cap_cmim w=41.7u l=41.7u                      ; 2.61 pF, 3 MHz with gm1
XRZ MZ VBG VSS rppd w=1u l=12u b=0                        ; 3.1 kOhm, 1.2/gm6

.ends wisref_amp
