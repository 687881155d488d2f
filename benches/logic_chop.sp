WISREF chopped by the control logic RTL in d_cosim, from reset until after ready
.param vdd=3.3
.param chopphase=0
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* BENCH CLOCK AND HOST INPUTS
* Reset is released 40 ns after the second rising edge of the 6.4 MHz clock, and mode stays at chopping.
VCONTROL clockcontrol 0 0
ACLOCK clockcontrol clockd clock6m4
.model clock6m4 d_osc(cntl_array=[0 1] freq_array=[6.4e6 6.4e6] duty_cycle=0.5 init_phase=0)
VRESET resetin 0 PWL(0 0 274n 0 275n {vdd})
VMODE modein 0 0
AHOST [resetin modein modein] [resetd mode1d mode0d] tologic
.model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})

* CONTROL LOGIC
* The compiled RTL is loaded from build/logic (make logic). Icarus can't be restarted in one ngspice process, as a
* second analysis or a reset leaves d_cosim without ports, so the deck has a single transient from the phase-1
* operating point. The 320 us until ready settle the filter.
ACONTROL [mode1d mode0d resetd clockd] [readyd chopd] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wisref_ctrl_cosim.vvp"]

* HOST LEVEL SHIFTER
* The kit inverter of the clock driver inverts, so the bridge is fed chop_clk inverted and CLK is low in phase 1.
AINVERT chopd chopbd invert
.model invert d_inverter
AHIGH [chopbd readyd] [ckdrive ready] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef=0)
RREADY ready 0 1meg

.include nodeset.sp

.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit. xtrtol keeps the default of the other benches.
set xtrtol=7
save v(vref) v(vdd) v(ready) v(clk)
tran 50n 331u
meas tran vref_mean_v avg v(vref) from=321u to=331u
meas tran ready_end find v(ready) at=331u
meas tran vdd_end find v(vdd) at=331u
let half = vdd_end / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_end_share = ready_end / vdd_end
let ready_rise_us = ready_rise * 1e6
print ready_end_share ready_rise_us
wrdata logic_chop.dat v(vref) v(ready) v(clk)
.endc
.end
