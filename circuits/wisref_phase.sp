.subckt wisref_phase CLK P1 P1B P2 P2B VDD VSS

* INPUT INVERTER
XMPI CLKB CLK VDD VDD sg13_hv_pmos w=1u l=0.45u ; 2:1 for a mid-rail trip point
XMNI CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; light load on the CLK driver

* NOR LATCH
XMP1A STACK1 CLK VDD VDD sg13_hv_pmos w=1u l=0.45u ; series pair, rise well under 1 ns into the next gates
XMP1B LATCH1 FEED2 STACK1 VDD sg13_hv_pmos w=1u l=0.45u ; late input next to the output
XMN1A LATCH1 CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; parallel pull-down, small
XMN1B LATCH1 FEED2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; parallel pull-down, small

XMP2A STACK2 CLKB VDD VDD sg13_hv_pmos w=1u l=0.45u ; series pair, rise well under 1 ns into the next gates
XMP2B LATCH2 FEED1 STACK2 VDD sg13_hv_pmos w=1u l=0.45u ; late input next to the output
XMN2A LATCH2 CLKB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; parallel pull-down, small
XMN2B LATCH2 FEED1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; parallel pull-down, small

* PHASE 1 OUTPUTS
* The always-on transmission gate stands in for the inverter of the true path, so P1 and P1B switch within about 0.2 ns of each other.
XMP1I SPLIT1 LATCH1 VDD VDD sg13_hv_pmos w=1u l=0.45u ; predriver, fanout about 4
XMN1I SPLIT1 LATCH1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; predriver, fanout about 4
XMN1T PASS1 VDD LATCH1 VSS sg13_hv_nmos w=0.3u l=0.45u ; delay matched to the predriver
XMP1T PASS1 VSS LATCH1 VDD sg13_hv_pmos w=0.6u l=0.45u ; delay matched to the predriver
XMP1D P1 SPLIT1 VDD VDD sg13_hv_pmos w=4u l=0.45u ; edge below 1 ns into 150 fF of chopper gates
XMN1D P1 SPLIT1 VSS VSS sg13_hv_nmos w=2u l=0.45u ; edge below 1 ns into 150 fF of chopper gates
XMP1E P1B PASS1 VDD VDD sg13_hv_pmos w=4u l=0.45u ; same as P1 driver, also feeds the delay RC
XMN1E P1B PASS1 VSS VSS sg13_hv_nmos w=2u l=0.45u ; same as P1 driver, also feeds the delay RC

* PHASE 2 OUTPUTS
XMP2I SPLIT2 LATCH2 VDD VDD sg13_hv_pmos w=1u l=0.45u ; predriver, fanout about 4
XMN2I SPLIT2 LATCH2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; predriver, fanout about 4
XMN2T PASS2 VDD LATCH2 VSS sg13_hv_nmos w=0.3u l=0.45u ; delay matched to the predriver
XMP2T PASS2 VSS LATCH2 VDD sg13_hv_pmos w=0.6u l=0.45u ; delay matched to the predriver
XMP2D P2 SPLIT2 VDD VDD sg13_hv_pmos w=4u l=0.45u ; edge below 1 ns into 150 fF of chopper gates
XMN2D P2 SPLIT2 VSS VSS sg13_hv_nmos w=2u l=0.45u ; edge below 1 ns into 150 fF of chopper gates
XMP2E P2B PASS2 VDD VDD sg13_hv_pmos w=4u l=0.45u ; same as P2 driver, also feeds the delay RC
XMN2E P2B PASS2 VSS VSS sg13_hv_nmos w=2u l=0.45u ; same as P2 driver, also feeds the delay RC

* NON-OVERLAP DELAYS
* Each delay is taken from the finished complement output, so the gap covers the driver skew too.
* A passive RC with a mid-rail receiver sets the gap, so its spread follows the rppd and cap_cmim tolerances rather than the MOS corners.
XR1 P1B RAMP1 VSS rppd w=0.5u l=50u b=9 ; about 260 kOhm, tau 40 ns with XC1
XC1 RAMP1 VSS cap_cmim w=10u l=10u ; about 150 fF, 0.69 tau sets a 27 ns share of the gap
XMP1R FEED1 RAMP1 VDD VDD sg13_hv_pmos w=0.6u l=1u ; long channel limits crowbar current on the slow ramp
XMN1R FEED1 RAMP1 VSS VSS sg13_hv_nmos w=0.3u l=1u ; long channel limits crowbar current on the slow ramp

XR2 P2B RAMP2 VSS rppd w=0.5u l=50u b=9 ; about 260 kOhm, tau 40 ns with XC2
XC2 RAMP2 VSS cap_cmim w=10u l=10u ; about 150 fF, 0.69 tau sets a 27 ns share of the gap
XMP2R FEED2 RAMP2 VDD VDD sg13_hv_pmos w=0.6u l=1u ; long channel limits crowbar current on the slow ramp
XMN2R FEED2 RAMP2 VSS VSS sg13_hv_nmos w=0.3u l=1u ; long channel limits crowbar current on the slow ramp

.ends wisref_phase
