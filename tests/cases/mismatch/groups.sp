.subckt wisref_core VBG VA VSS
XR4_1 VBG VA VSS rppd w=1u l=14u b=0
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
.ends wisref_core
.subckt wisref_amp VA VB VBG VDD VSS
XM1 N1 VA TAIL TAIL sg13_hv_pmos w=200u l=3u ng=8 ; input pair
XCC OUT1 MZ cap_cmim w=42u l=42u
.ends wisref_amp
.subckt wisref_filter VBG VREF VSS
XRF_1 VBG VREF VSS rppd w=1u l=97u b=0
.ends wisref_filter
