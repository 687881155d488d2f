# WISREF

WISREF is a chopper-stabilized bandgap voltage reference, built as hard IP on IHP SG13G2 for supplies of 2.7 to 3.6 V and
-40 to 125 C. A Kuijk core of npn13G2 transistors runs at its own flat point, and an rppd divider scales it to about
1.21 V at VBG. The error amplifier is chopped at its input and inside its first-stage mirror at 200 kHz, so its offset
does not reach the untrimmed output, and an RC filter removes the chop ripple before VREF. Every block is hand-written
SPICE on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices, sized by the Python scripts in `sizing/`. The core,
which holds only the bipolar array and the resistor network, is drawn by a KLayout script, and every bench simulates
its extraction. A numpy and scipy model in `model/` predicts the errors and noise from block runs at each corner, and
the control logic `rtl/wisref_ctrl.sv` that makes the chop clock goes through the kit's stock OpenROAD flow. The
datasheet is `doc/datasheet.md`.

```
            VDD ──────────┬──────────────┬───────────────┬──────────────┐
                          │              │               │              │
 CLK ──► wisref_phase ──► P1 P1B P2 P2B ─┤               │              │
                          │        ┌─────┴──────┐        │              │
                          │   VA ─►│ chop ► M1,2│        │              │
                          │   VB ─►│ chop ► load├─► stage 2 ──► VBG ─┬──┴─► wisref_filter ──► VREF
                          │        └────────────┘  wisref_amp   ▲     │
                          │                                     │ RUN │
                    wisref_start ◄──── senses VBG ──────────────┴─────┤
                                                                      │
               wisref_core (drawn):  VBG ─ R4 ─ VCORE ─ R5 ─ VSS      │
                                     VCORE ─ R2A ─ VA ─ Q1 (32 units)
                                     VCORE ─ R2B ─ tap15..tap0 ─ R3 ─ VC ─ Q2 (256 units)
               wisref_trim:          tap15..tap0 ─ TRIM[3:0] tree ─ VB
```

| port | direction | function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and emitters |
| CLK | input | chop clock, 200 kHz, swings VSS to VDD; held low the chopper stays in phase 1, held high in phase 2 |
| TRIM[3:0] | static inputs | R2 tap select, binary; code 1000 is the untrimmed value of every figure |
| VREF | output | filtered reference, for any load from 0 to 10 pF; driven through the filter's half megohm, so a DC or sampled load needs a buffer (output resistance at each corner in the datasheet) |
| VBG | test output | amplifier output before the filter, carries the chop ripple, not to be loaded |

## Results

**Untrimmed accuracy: ±27.4 mV, ±2.26 % of the nominal 1.2136 V** (tt, 27 C, 3.3 V), over -40 to 125 C, 2.7 to
3.6 V, the three sign-off corners and the nine combinations of the kit's resistor and HBT corners with tt MOS. It
is the largest deviation from the nominal, +15.67 mV, which bcs resistors with wcs bipolars set at 125 C and 3.6 V
(`make process-combinations`, run 24d1ec9, recorded in `doc/process_combinations.rst`), plus three sigma of VOUT
at the wider temperature end, 11.77 mV (the row `vout_sigma_ends`, 20 mismatch samples at fast_hot, 125 C), both on
the extracted core. Over the sign-off corners alone the largest deviation is +8.48 mV (slow_cold, 125 C, 3.6 V),
which gave the ±20.3 mV of the first release. The model's own spread at tt gives three sigma of 9.99 mV from its
resistor and bipolar terms. The datasheet (`doc/datasheet.md`) gives the parts of this figure first.

All figures below come from `.ci/run` on a clean clone of commit 9450303 beside a copy of the shared folder, with
an empty HOME (fixed seeds, 2026-12-27), which runs every row. **Both configurations ended SIGNOFF PASS**, with
every row of the specification and every own row met but the stretch row `noise`, which gates nothing and is
missed at fast_hot (below, and in `signoff/pending`), and every planted fault caught (55 of 55 rows and 3 of 3
faults in `signoff/wisref.toml`; DRC, LVS, 4 of 4 rows and 1 of 1 fault in `signoff/wisref_core.toml`); 253 tests
passed. It took 7,971 s of CPU (7,940 user and 31 system) and 20 min 17 s of wall time on 8 cores, and no log of it
shows ngspice's transient fallback. The CPU figure of one run on this machine is not repeatable to better than
about half: clean clones of designs that differ from this one only in the start-up cell measured between 7,600 s
(601c691) and 12,555 s (b7bbfc7).

The chopped figures are now read the way the circuit settles. VREF carries no DC load, so its final mean is VBG's
mean over a chop period, which settles within microseconds: the chopped mean and its difference from the DC
average come from VBG's period means, and the ripple from VREF with the filter's remaining drift removed. The old
reading from VREF over ten periods took the filter's drift for ripple (0.213 mV where the ripple is 0.025 mV at tt)
and read 0.88 of the chopped mean's shift. Every start-up run ends five chop periods after VREF comes within 0.8 %
of VBG, and its settling is judged against VBG's last period, so the final VREF figures are read before the
filter's tail has gone (they lie within 1 % of the final value). The filter capacitor grew from 29.4 to 73.5 pF so
that it dominates any load from 0 to 10 pF, which doubles the start-up time (233 us at slow_cold against the 300 us
row) and halves the ripple and the supply-step moves; the supply steps are judged with VREF unloaded.

In `signoff/wisref.toml` the core is simulated from its extracted layout and the other blocks from their
schematics, so "extracted core" below means exactly that. The worst value over the corners tt, slow_cold and
fast_hot is given, with the corner where it occurs; the mismatch rows use 20 fixed seeds. No figure comes from an
operating point that ngspice reached by its transient fallback: every post and the model's block runs fail on such
a log.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| VOUT, frozen phases averaged | 1.14 to 1.26 V | 1.2071 to 1.2179 V (1.2136 at tt) | fast_hot, slow_cold | extracted core |
| box temperature coefficient, -40 to 125 C | at most 60 ppm/C | 20.73 ppm/C (7.66 at tt) | slow_cold | extracted core |
| sigma of VOUT, 20 mismatch samples at 27 C | at most 5 mV | 2.94 mV | tt | extracted core |
| line regulation, 2.7 to 3.6 V | at most 3 mV/V | 0.0338 mV/V | tt | extracted core |
| chop ripple at VREF, the filter's drift removed | at most 3 mV | 0.0142 mV (0.0119 at tt) | fast_hot | extracted core |
| chop ripple, 20 mismatch samples | at most 3 mV | 0.687 mV | tt, sample 6 | extracted core |
| start-up to 1% after a 10 us ramp, chopping | at most 300 us | 233.4 us (196.9 at tt, 165.4 at fast_hot) | slow_cold | extracted core |
| supply current at 3.3 V, 27 C | at most 60 uA | 49.4 uA | tt | extracted core |
| phase margin, phase 1 and phase 2 | at least 55 deg | 70.06 deg (70.72 at tt) | fast_hot | extracted core |
| chopped mean VREF at tt | 1.14 to 1.26 V | 1.2133 V | tt | extracted core |
| chopped mean VREF at every corner | 1.14 to 1.26 V | 1.2068 to 1.2175 V | fast_hot, slow_cold | extracted core |
| chopped mean against the DC average | at most 2 mV | 0.446 mV | slow_cold | extracted core |
| model against transistors, -40 to 125 C | at most 1.5 mV | 0.179 mV | tt | model against extracted core |
| control logic testbench | 0 failures | 0 | RTL | Icarus |
| control logic reset test | 0 unknown outputs | 0 | RTL | Icarus |
| control logic setup slack, 5% derate | at least 0 ns | 88.48 ns | slow and fast Liberty | routed layout (stock flow) |
| control logic hold slack, 5% derate | at least 0 ns | 0.153 ns | fast Liberty | routed layout (stock flow) |
| control logic routing DRC and antenna violations | 0 | 0 | | routed layout (stock flow) |
| temperature coefficient at tt (stretch) | at most 30 ppm/C | 7.66 ppm/C | tt | extracted core |
| output noise at 1 kHz, thermal floor (estimate, stretch) | at most 400 nV/rtHz | 413.5 nV/rtHz, missed (353.1 at tt, 321.4 at slow_cold) | fast_hot | extracted core |

The specification sets `vout_sigma` on the schematic; its samples ran on the same netlists as the other rows, and the
extracted core differs from its schematic by capacitance only, which no DC point sees. The supply current follows the
supply and the rppd corner, because the amplifier's bias is taken from VDD through an rppd resistor: 32.9 uA at
slow_cold, 49.4 uA at tt and 62.7 uA at fast_hot (the row is set at tt only). The noise row is a stretch row, which
gates nothing, and it is missed at fast_hot. Its floor is VREF's density at 1 kHz less VBG's flicker taken through
the filter: at fast_hot VBG's white noise, 411.3 nV/rtHz fitted from 1 to 50 kHz, through the filter's gain of
0.977 at 1 kHz, with the filter resistor's own 98.1 nV/rtHz, gives 413.5 nV/rtHz against 400.

The project's own rows, from the design reviews:

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| sigma of VOUT at the temperature ends, 20 samples | at most 5 mV | 3.92 mV (2.28 at slow_cold, -40 C) | fast_hot, 125 C | extracted core |
| amplifier DC gain, each phase | at least 80 dB | 87.4 dB (94.5 at tt, 96.3 at slow_cold) | fast_hot | extracted core |
| finite-gain error at VOUT, 1.2 V/(A beta) | at most 1 mV | 0.377 mV (beta 0.136) | fast_hot | extracted core |
| flat point of the core alone | -40 to 125 C | -39.2 to 123.8 C (15.4 at tt) | fast_hot, slow_cold | extracted core |
| VCORE at the flat point | 0.85 to 1.0 V | 0.912 to 0.959 V | slow_cold, fast_hot | extracted core |
| RUN over VDD at every DC point (frozen phases, sweeps of temperature and supply, from zero) | at least 0.9 | 1.0 | every corner, 60 samples | extracted core |
| start-up with CLK held low and held high | at most 300 us | 235.7 us | slow_cold | extracted core |
| the same, 20 mismatch samples at slow_cold | at most 300 us | 236.4 us (234.1 to 236.4) | slow_cold, sample 10 | extracted core |
| final VREF and RUN of the chopped start-up, 25 us after VREF comes within 0.8 % of VBG | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.1999 to 1.2104 V, RUN 0.9999 | every corner | extracted core |
| final VREF and RUN of the held-clock start-ups, ended the same way | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.2020 to 1.2117 V, RUN 1.0 | every corner | extracted core |
| the same, 20 mismatch samples at slow_cold | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.1976 to 1.2256 V, RUN 1.0 | slow_cold | extracted core |
| supply steps 2.7 to 3.6 V and back (10 ns, 100 ns, 1 us), VREF unloaded, lowest RUN | at least 0.9 of VDD | 0.988 | slow_cold | extracted core |
| supply steps, largest move of the unloaded VREF | at most 3 mV | 1.46 mV (0.97 to 1.46) | slow_cold | extracted core |
| supply steps, final VREF | 1.14 to 1.26 V | 1.2066 to 1.2172 V | fast_hot, slow_cold | extracted core |
| operating point from VBG = 0 | 1.14 to 1.26 V | 1.2071 to 1.2179 V | fast_hot, slow_cold | extracted core |
| start-up circuit current after release, with RUN over VDD | at most 1 uA, RUN at least 0.9 | 0.560 uA, RUN 1.0 | fast_hot | extracted core |
| current between the start-up circuit and VBG | at most 10 nA | 1.1e-10 nA | tt | extracted core |
| largest npn13G2 VCE in both frozen-phase operating points, over 2.7 to 3.6 V at the corner's temperature and over -40 to 125 C at its supply | at most 1.6 V, the kit's vce_max | 0.884 V (0.834 at tt) | slow_cold, 3.6 V | extracted core |
| largest npn13G2 VCE in the chopped start-up | at most 1.6 V | 1.000 V (0.863 at tt) | slow_cold | extracted core |
| the control logic RTL chopping the reference in d_cosim, mean VREF | 1.14 to 1.26 V | 1.2133 V | tt | extracted core and RTL |
| the same run, ready over VDD at its end (320 us after reset) | at least 0.9 | 1.0 | tt | extracted core and RTL |
| chop ripple into 10 pF, 20 mismatch samples, inside a trimmed part's ±1.2 mV | at most 1.2 mV | 0.687 mV | tt, sample 6 | extracted core |
| model against transistors at every corner (stretch) | at most 1.5 mV | 0.240 mV (0.150 at slow_cold) | fast_hot | model against extracted core |

The amplifier's gain rows are met by the fifth attempt, a cascoded chopped mirror whose cascode gate sits on a long
diode (see `doc/design_failures.rst`); at the ss_hot crossing it gives 83.6 dB. The crossings that the corners leave
out are recorded in `doc/crossings.rst` (every operating point there is solved; the core's flat point at the passive
crossings stays on the pending list), the mismatch spread split by device group in `doc/mismatch_split.rst`, and
`make solver-check`, which reruns the DC benches with a second set of solver tolerances, in `doc/solver_check.rst`
(no figure of 48 moved past its tolerance). Every open item and every part not built yet is listed with its reason
in `signoff/pending`.

## Curvature correction, in progress

The bow of VOUT over -40 to 125 C (VOUT less its best straight line, peak to peak) is 1.32 to 1.46 mV on the
extracted core. `make bow-split` splits it at each corner (`doc/bow_split.rst`, run 59ab116): the output follows
a + b (T - T0) + c VT ln(T/T0) with c = -1.65 to -1.68 from -40 to 90 C, within 0.023 mV, and rises above that fit
by 1.72 to 2.17 mV at 125 C. Q2's 256 units draw 22.6 nA from their collectors into the substrate there, which
lifts VOUT by 2.16 to 2.63 mV in the model. The trim tree's junction leakage into the taps (0.17 to 0.43 nA)
lowers it by 0.09 to 0.19 mV, the start-up circuit draws nothing measurable from VBG, and the finite gain adds
less than 0.07 mV.

The branch, `circuits/wisref_curv.sp`, forces VBG across an rppd resistor with a PMOS-input OTA and mirrors
that current (I3 = 1.70 uA at tt) into a third bipolar group Q3 at Q2's density; R6 from VC to Q3 then draws
(VBE2 - VBE3)/R6 from the core. The same block holds a PMOS diode for a replica of the collector-substrate
junction (eight units with collector, base and emitter tied) and mirrors its current x31 into VC and x20 into
Q3. On its own the block meets its rows (`curv_block`, schematic, run e6ac0cc):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply current (row at most 3 uA at tt) | 2.70 uA | 2.28 uA | 2.95 uA |
| I3 | 1.705 uA | 1.568 uA | 1.853 uA |
| x3 of I3 (row below 0.1) | -0.061 | -0.062 | -0.061 |
| I3 with VBG at 0 V | 0.011 nA | 0 nA | 5.96 nA |
| leakage return gains into VC and Q3 at 125 C | 31.13, 20.10 | 31.09, 20.07 | 31.24, 20.19 |
| I3 noise at 1 kHz | 0.55 pA/rtHz | 0.47 pA/rtHz | 0.73 pA/rtHz |
| step margin, settling of a 10 mV VBG step to 1 % | 61 deg, 9.0 us | 68 deg, 11.5 us | 66 deg, 9.7 us |

With the branch and the redrawn core in the reference the bow falls to 0.390, 0.382 and 0.423 mV at tt,
slow_cold and fast_hot on the extracted core, against 2.07, 2.05 and 2.07 mV with R6 opened and the leakage still
returned (the bench `bow` on the branch `integrate2`, commit cda8711, with I3 raised to 1.87 uA). That design is
not on main yet. Its replica units carry no collector current, from which ngspice's first Newton solve never
converges; marking them off for the start of each operating point (`benches/replica_off.sp` on that branch)
solves the whole reference again in 3.4 s at tt. A clean-clone `.ci/run` of cda8711 then still ended SIGNOFF
FAIL on the models configuration: the core alone's flat point falls outside -40 to 125 C at slow_cold and
fast_hot once the branch has taken out the curvature, two fast_hot operating points fell back on the transient
solution, and one planted fault no longer applies. The routes tried and these failures are in
`doc/design_failures.rst`, and `signoff/pending` keeps the branch, the bow rows and the trim search open.

## The drawn core

![Layout of wisref_core](doc/wisref_core_layout.png)

`layout/wisref_core.py` draws the core from its netlist with KLayout: the kit's npn13G2 cells as a 16 by 18 array with
Q1's 32 units spread through Q2's 256 in common centroid, one orientation, inside a ring of 72 dummy units, and the
rppd units of R2A, R2B, R3, R4 and R5 interleaved in two rows with a dummy at each end, the 15 tap segments in a
third row, a ptap ring and port labels on metal. `layout/extraction.py` turns Magic's extraction into the netlist that
every bench simulates (selft=0 as in the schematic, shorted dummies left out, each rppd's floating body joined to VSS).
Figures of `signoff run signoff/wisref_core.toml` in the CI run at 9450303, SIGNOFF PASS (the core has not changed since
the release run at ff8a4b3, which gave the same figures with `--release`):

| item | figure | source |
|---|---|---|
| size | 146.4 um by 220.3 um, 32258 um2 | layout |
| DRC, kit deck | no violation | layout |
| LVS against `circuits/wisref_core.sp` | match | layout |
| box coefficient of the core alone with the bench servo, -40 to 125 C | 21.5 ppm/C at slow_cold (7.45 at tt, 15.5 at fast_hot), at most 60 | extracted core |
| LU.b, largest distance from N+ outside a well to a substrate tie | 2.1 um, 17.9 um under the 20 um rule | layout, `layout/rule_margins.py` |
| space beside wide metal, least margin over M1 to M5 and TopMetal2 | 0.055 um (M1.e; M2.e 0.36 um, M3.e 2.26 um; no wide line on M4, M5 or TopMetal2) | layout, `layout/rule_margins.py` |
| wiring capacitance kept in the simulated extraction | 1148 fF of Magic's 1433 fF | extracted core |

## Model

`model/` fits one npn13G2 unit at the current densities of Q1 and Q2, the rppd unit and tap segment, the amplifier
in each frozen phase, the core alone and the filter at the corner given, and solves the core's equations over
-40 to 125 C (see `doc/model.rst`). The bench `model` compares it with a sweep of the whole reference at the same
corner: 0.179 mV at tt, 0.150 mV at slow_cold and 0.240 mV at fast_hot in the CI run at 9450303. It also prints
the mismatch spread (3.33 mV at tt, 1.03 mV of it from the resistors), the ripple and duty-cycle residual of one
sigma of amplifier offset (0.33 mV and 112 uV per percent at tt, with the filter's 41.8 us into 10 pF) and the noise
(641 nV/rtHz at 1 kHz against 628 from .noise, flicker included). The records in `model/records/` predate the larger
filter capacitor, which changes only their ripple record. `make model-records` renews the records in `model/records/` (VOUT at every trim code and temperature,
ripple over duty cycle and clock frequency, yield against sigma), which name their run.

## Control logic

`rtl/wisref_ctrl.sv` divides the host's 6.4 MHz clock by 32 to the chop clock and raises `ready` 2048 clocks
(64 chop periods) after reset is released.

| port | direction | function |
|---|---|---|
| clk | input | 6.4 MHz system clock |
| reset_n | input | host power-on reset, released synchronously to clk; asserted whenever VDD is below 2.7 V, at power-up and on every brown-out, because ready counts clocks only |
| mode[1:0] | input | 00 chopping, 01 and 11 chop clock held low (phase 1), 10 held high (phase 2) |
| chop_clk | output | 200 kHz, 50 % duty cycle, registered; the divider restarts with a full phase 1 after a hold |
| ready | output | high 2048 clocks after reset release |

`benches/logic/run.py` runs the self-checking testbench and the reset test in Icarus, and `flow/run.py` runs the
stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast and a 5 % derate (18 flops, about 45 s on 2 cores).
`benches/logic_chop.sp` runs the compiled RTL in ngspice's d_cosim, dividing a 6.4 MHz bench clock and chopping the
whole reference from reset until after `ready`.

## Planted faults

All four are caught in the CI run at 9450303.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/zero_resistor_to_ground.patch` | the zero resistor's far end on VSS | `phase_margin_1` |
| `tests/faults/trim_taps_reversed.patch` | the trim tree's taps listed from tap15 down, so code 1000 picks tap 7 | `model` (the model still reads tap 8) |
| `tests/faults/q1_unit_drawn_into_q2.patch` | one Q1 unit drawn into Q2 | LVS of `signoff/wisref_core.toml` |
| `tests/faults/ctrl_short_settle_timer.patch` | the settling timer one bit short, so ready rises after 1024 clocks | `logic_bench` |

## Bench CPU time

CI is budgeted in CPU time (user plus system of a clean-clone `.ci/run` under `/usr/bin/time -v`), because a
machine may have only 2 cores: at most 8,500 s now, 9,000 s once the curvature branch lands and 11,000 s, the
ceiling, with the trim search. Each ngspice run is one thread. The ledger below gives each bench's CPU before the
review repairs (clean clone of c4b2026, read from its run folders' times) and after them (clean clone of eb82997
beside a copy of the shared folder, empty HOME, 2026-12-26: 8,324 s in all, 8,270 s user and 54 s system, 21 min
33 s of wall time on 8 cores). A run's time is its folder's time from deck to log, which is its CPU time because
every run is one thread; "the rest" is the whole run's CPU less the benches listed.

| bench | runs | CPU before (s) | CPU after (s) | longest run after | what changed |
|---|---|---|---|---|---|
| startup_hold | 23 | about 4,900 | 1,879 | 99 s (slow_cold, sample 19) | 100 ns steps after a ramp stepped at 20 ns; ends 25 us after VREF comes within 0.8 % of VBG |
| vout | 63 | about 1,700 | 1,555 | 73 s (fast_hot, sample 12) | none; most of a run is the gmin stepping of its first point |
| startup | 3 | about 1,900 | 1,414 | 569 s (slow_cold) | ends 25 us after VREF comes within 0.8 % of VBG; ramp stepped at 20 ns |
| chop | 23 | about 3,700 | 1,215 | 85 s (tt, sample 4) | 25 us instead of 60 us, read from VBG's period means; charge tolerance 1e-14 C |
| supply_step | 3 | about 830 | 558 | 206 s (slow_cold) | charge tolerance 1e-14 C |
| logic_chop | 1 | 745 | 378 | 378 s (tt) | charge tolerance 1e-14 C |
| stb | 3 | | 194 | 81 s (slow_cold) | |
| line | 3 | | 181 | 89 s (slow_cold) | |
| op_zero | 3 | | 177 | 63 s (fast_hot) | |
| stb under the planted fault | 3 | | 167 | 117 s (slow_cold) | |
| tempco | 3 | | 122 | 86 s (fast_hot) | |
| core (drawn core's configuration) | 3 | | 40 | 15 s (fast_hot) | |
| core_tc | 3 | | 36 | 13 s (slow_cold) | |
| start_off | 3 | | 30 | 27 s (slow_cold) | |
| noise | 3 | | 5 | 2 s (tt) | |
| the rest: model and its fault, logic and its fault, flow, DRC and LVS, tests, builds | | about 1,430 | 373 | | |
| whole `.ci/run` | | 15,206 | 8,324 | | |

Before the repairs the runs of stb, line, op_zero, tempco, the core's configuration, core_tc, start_off and noise
were counted with the rest. The clean clone of 9450303 (the start-up cell with its cascode, the npn13G2 VCE rows,
the chop transient at abstol 1e-12 A and the noise bench's two noise runs) took 7,971 s, a margin of 529 s, with
these folder times: startup_hold 2,009 s (23 runs, longest 97 s), vout 1,393 s, startup 1,207 s (longest 483 s,
slow_cold), chop 1,099 s, supply_step 467 s, logic_chop 344 s, stb 246 s, model 173 s, line 143 s, op_zero
138 s, tempco 137 s, noise 88 s (longest 46 s, slow_cold), flow 45 s, start_off 40 s, the core's configuration
36 s, core_tc 28 s and curv_block 10 s. The noise bench solves an operating point for each of its two noise runs, and at slow_cold and
fast_hot each takes gmin stepping; the VCE rows add no run. The next item must buy its CPU from these benches.

The block bench `curv_block` costs 11 s over its three runs (clean clone of 601c691, 7,600 s in all). With the
curvature branch in the reference (clean clone of cda8711 on the branch integrate2, 10,433 s, 10,374 user and 59
system) vout took 1,884 s, startup_hold 2,143 s, startup 1,598 s, chop 1,652 s, stb 519 s, supply_step 605 s and
the new bow bench 331 s, about 2,100 s over the design without it, which the 9,000 s budget does not leave.

## Commands

The main job is the chopped transient at the typical corner. On a fresh clone it builds the gm/ID tables, the
drawn core and its extraction first, then prints VREF (`vout_v`) and the ripple (`ripple_mv`):

    make main

The tests, which build the gm/ID tables first, are run with:

    make test

`make layout` draws the core (build/gds, never committed) and makes the extraction that the benches simulate;
`make picture` also renews `doc/wisref_core_layout.png`, and `make logic` compiles the RTL for d_cosim. The sign-off
of every row over the corners and the mismatch samples is `make signoff`, and `.ci/run` runs the tests and
`signoff run` on both configurations, `signoff/wisref.toml` (kind models, every locked row) and
`signoff/wisref_core.toml` (kind analog, the drawn core's DRC, LVS and own rows), from a clean clone.
`make datasheet RUN=<commit> PROCESS_RUN=<commit>` writes `doc/datasheet.md` and its plots from the last sign-off runs
in build/signoff and the process-combination run in build/process.
`make crossings`, `make mismatch-split`, `make solver-check`, `make model-records`, `make ripple-unloaded` (the chopped
ripple with VREF unloaded over 20 samples at each corner), `make process-combinations` (vout, tempco and line at the
nine combinations of the kit's resistor and HBT corners), `make saddle` (the start-up circuit held on its
half-released point; since the start-up cell's cascode it ends released, an open item in `signoff/pending`) and `make bow-split` (the model bench and the hot leakage blocks at each corner) are longer runs outside CI whose results are recorded in `doc/` and `model/records/`.
CI installs numpy, scipy, matplotlib, pytest and klayout from PyPI.

The project needs the `signoff` command of this machine, which judges the benches against the locked limits. Only
its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failing item is on the pending list in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, the body `wisref_body.sp` with every instance, and the top level `wisref.sp` |
| `sizing/` | gm/ID tables, amplifier and core sizing; `core.py` also types out `wisref_core.sp` and `wisref_trim.sp` |
| `model/` | the error and noise model, its bench and its records |
| `rtl/`, `flow/` | the control logic and its stock OpenROAD flow script |
| `layout/` | the KLayout script of the drawn core, its extraction as simulated, and the rule-margin script |
| `crossings/` | the configurations that runs outside CI use: the crossings (`make crossings`), the nine process combinations (`make process-combinations`), the start-up circuit's half-released point (`make saddle`) and the bow split (`make bow-split`) |
| `benches/` | ngspice decks, one a figure group, `measure.py`, which turns their data into figures, the record scripts of the runs outside CI (`ripple_record.py`, `process_record.py`, `mismatch_split.py`, `solver_check.py`), `ramp_fine.py`, which types out the held start-up's supply ramp, and the logic's testbenches in `benches/logic/` |
| `signoff/` | the two configurations, the locked limits (unchanged copies) and the pending list |
| `tests/` | pytest checks of the measurement, sizing and layout scripts; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/` | the datasheet and its generator, the design review tables, the notes on design failures, the model, the crossings, the mismatch split and the layout picture |
