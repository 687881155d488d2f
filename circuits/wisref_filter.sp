.subckt wisref_filter VBG VREF VSS

* R_F, 500 kohm in 20 narrow segments
XRF_1 VBG rf_1 VSS rppd w=1u l=97u b=0
XRF_2 rf_1 rf_2 VSS rppd w=1u l=97u b=0
XRF_3 rf_2 rf_3 VSS rppd w=1u l=97u b=0
XRF_4 rf_3 rf_4 VSS rppd w=1u l=97u b=0
XRF_5 rf_4 rf_5 VSS rppd w=1u l=97u b=0
XRF_6 rf_5 rf_6 VSS rppd w=1u l=97u b=0
XRF_7 rf_6 rf_7 VSS rppd w=1u l=97u b=0
XRF_8 rf_7 rf_8 VSS rppd w=1u l=97u b=0
XRF_9 rf_8 rf_9 VSS rppd w=1u l=97u b=0
XRF_10 rf_9 rf_10 VSS rppd w=1u l=97u b=0
XRF_11 rf_10 rf_11 VSS rppd w=1u l=97u b=0
XRF_12 rf_11 rf_12 VSS rppd w=1u l=97u b=0
XRF_13 rf_12 rf_13 VSS rppd w=1u l=97u b=0
XRF_14 rf_13 rf_14 VSS rppd w=1u l=97u b=0
XRF_15 rf_14 rf_15 VSS rppd w=1u l=97u b=0
XRF_16 rf_15 rf_16 VSS rppd w=1u l=97u b=0
XRF_17 rf_16 rf_17 VSS rppd w=1u l=97u b=0
XRF_18 rf_17 rf_18 VSS rppd w=1u l=97u b=0
XRF_19 rf_18 rf_19 VSS rppd w=1u l=97u b=0
XRF_20 rf_19 VREF VSS rppd w=1u l=97u b=0

* C_F, 73.5 pF in four plates
* The pins allow any load from 0 to 10 pF, so C_F dominates it: tau is 37 us unloaded and 42 us with 10 pF at tt.
* At fast_hot the worst mismatch sample chops VBG by about 29 mV, and tau of 30 us or more, unloaded, keeps
* that sample's ripple under 1.2 mV. Four large plates rather than ten of 70 um: each plate adds a node behind
* its 55 mohm series resistor, and with ten the DC solves at slow_cold fell back on the transient operating point.
XCF_1 VREF VSS cap_cmim w=110.7u l=110.7u
XCF_2 VREF VSS cap_cmim w=110.7u l=110.7u
XCF_3 VREF VSS cap_cmim w=110.7u l=110.7u
XCF_4 VREF VSS cap_cmim w=110.7u l=110.7u

.ends wisref_filter
