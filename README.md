# WISREF

WISREF is a chopper-stabilized bandgap voltage reference, built as hard IP on IHP SG13G2 for supplies of 2.7 to 3.6 V and
-40 to 125 C. A Kuijk core of npn13G2 transistors runs at its own flat point, and an rppd divider scales it to about
1.21 V at VBG. The error amplifier is chopped at its input and inside its first-stage mirror at 200 kHz, so its offset
does not reach the untrimmed output, and an RC filter removes the chop ripple before VREF. Every block is hand-written
SPICE on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices, sized by the Python scripts in `sizing/`. The core,
which holds only the bipolar array and the resistor network, is drawn by a KLayout script, and every bench simulates
its extraction.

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
| VREF | output | filtered reference, for up to 10 pF and no DC load |
| VBG | test output | amplifier output before the filter, carries the chop ripple, not to be loaded |

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit b70ffa6 beside a copy of the shared
folder, with an empty HOME (fixed seeds, 2026-12-25, 1558 s of wall time on 8 cores shared with other
simulations). The later commits change documents and the wording of `signoff/pending`, and add the tests of
`layout/extraction.py`; no circuit, bench or configuration. In `signoff/wisref.toml` the core is simulated from
its extracted layout and the other blocks from their schematics, so "extracted core" below means exactly that. No
figure comes from a model yet. The worst value over the corners tt, slow_cold and fast_hot is given, with the corner
where it occurs; the mismatch rows use 20 fixed seeds.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| VOUT, frozen phases averaged | 1.14 to 1.26 V | 1.2073 to 1.2180 V (1.2138 at tt) | fast_hot, slow_cold | extracted core |
| box temperature coefficient, -40 to 125 C | at most 60 ppm/C | 20.47 ppm/C (7.65 at tt, 15.70 at fast_hot) | slow_cold | extracted core |
| sigma of VOUT, 20 mismatch samples at 27 C | at most 5 mV | 3.54 mV | tt | extracted core |
| line regulation, 2.7 to 3.6 V | at most 3 mV/V | 0.215 mV/V | fast_hot | extracted core |
| chop ripple at VREF | at most 3 mV | 0.231 mV | slow_cold | extracted core |
| chop ripple, 20 mismatch samples | at most 3 mV | 0.835 mV | tt, sample 15 | extracted core |
| start-up to 1% after a 10 us ramp, chopping | at most 300 us | 111.8 us | slow_cold | extracted core |
| supply current at 3.3 V, 27 C | at most 60 uA | 48.1 uA | tt | extracted core |
| phase margin, phase 1 and phase 2 | at least 55 deg | 69.0 deg (69.7 at tt) | fast_hot | extracted core |
| chopped mean VREF at tt | 1.14 to 1.26 V | 1.2136 V | tt | extracted core |
| chopped mean VREF at every corner | 1.14 to 1.26 V | 1.2072 to 1.2177 V | fast_hot, slow_cold | extracted core |
| chopped mean against the DC average | at most 2 mV | 0.326 mV | slow_cold | extracted core |
| temperature coefficient at tt (stretch) | at most 30 ppm/C | 7.65 ppm/C | tt | extracted core |
| output noise at 1 kHz, thermal floor (estimate, stretch) | at most 400 nV/rtHz | 386.7 nV/rtHz (332.2 at tt) | fast_hot | extracted core |
| model against transistors | at most 1.5 mV | not built | | |
| control logic bench, reset test and flow | 0 failures, 0 unknowns, no negative slack | not built | | |

The specification sets `vout_sigma` on the schematic; its samples ran on the same netlists as the other rows, and the
extracted core differs from its schematic by capacitance only, which no DC point sees. The supply current follows the
supply and the rppd corner, because the amplifier's bias is taken from VDD through an rppd resistor: 32.1 uA at
slow_cold, 48.1 uA at tt and 61.2 uA at fast_hot (the row is set at tt only).

The project's own rows, from the design reviews:

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| flat point of the core alone | -40 to 125 C | -36.2 to 120.7 C (16.6 at tt) | fast_hot, slow_cold | extracted core |
| VCORE at the flat point | 0.85 to 1.0 V | 0.913 to 0.958 V | slow_cold, fast_hot | extracted core |
| start-up with CLK held low and held high | at most 300 us | 112.0 us | slow_cold | extracted core |
| the same, 20 mismatch samples at slow_cold | at most 300 us | 112.2 us (111.9 to 112.2) | slow_cold, sample 3 | extracted core |
| final VREF and RUN of the chopped start-up | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.2071 to 1.2175 V, RUN 0.9999 | every corner | extracted core |
| final VREF and RUN of the held-clock start-ups | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.2073 to 1.2180 V, RUN 1.0 | every corner | extracted core |
| the same, 20 mismatch samples at slow_cold | 1.14 to 1.26 V, RUN over 0.9 of VDD | 1.2094 to 1.2254 V, RUN 1.0 | slow_cold | extracted core |
| supply steps 2.7 to 3.6 V and back (10 ns, 100 ns, 1 us), lowest RUN | at least 0.9 of VDD | 0.988 | slow_cold | extracted core |
| supply steps, largest VREF move | at most 3 mV | 2.70 mV (1.85 to 2.70) | slow_cold | extracted core |
| supply steps, final VREF | 1.14 to 1.26 V | 1.2071 to 1.2178 V | fast_hot, slow_cold | extracted core |
| operating point from VBG = 0 | 1.14 to 1.26 V | 1.2073 to 1.2180 V | fast_hot, slow_cold | extracted core |
| start-up circuit current after release | at most 1 uA | 0.734 uA | fast_hot | extracted core |
| current between the start-up circuit and VBG | at most 10 nA | 5.6e-8 nA | slow_cold | extracted core |
| amplifier DC gain, each phase | at least 80 dB | 77.1 dB (82.6 at tt, 83.0 at slow_cold), open | fast_hot | extracted core |

The amplifier's gain rows stay open after three recorded attempts (see `doc/design_failures.rst`). The crossings that
the corners leave out are recorded in `doc/crossings.rst`, and the mismatch spread split by device group in
`doc/mismatch_split.rst`. Every open row and every part not built yet is listed with its reason in `signoff/pending`.

## The drawn core

![Layout of wisref_core](doc/wisref_core_layout.png)

`layout/wisref_core.py` draws the core from its netlist with KLayout: the kit's npn13G2 cells as a 16 by 18 array with
Q1's 32 units spread through Q2's 256 in common centroid, one orientation, inside a ring of 72 dummy units, and the
rppd units of R2A, R2B, R3, R4 and R5 interleaved in two rows with a dummy at each end, the 15 tap segments in a
third row, a ptap ring and port labels on metal. `layout/extraction.py` turns Magic's extraction into the netlist that
every bench simulates (selft=0 as in the schematic, shorted dummies left out, each rppd's floating body joined to VSS).
Figures of `signoff run signoff/wisref_core.toml` in the same run, SIGNOFF PASS:

| item | figure | source |
|---|---|---|
| size | 146.4 um by 220.3 um, 32258 um2 | layout |
| DRC, kit deck | no violation | layout |
| LVS against `circuits/wisref_core.sp` | match | layout |
| box coefficient of the core alone with the bench servo, -40 to 125 C | 21.5 ppm/C at slow_cold (7.54 at tt, 15.5 at fast_hot), at most 60 | extracted core |
| LU.b, largest distance from N+ outside a well to a substrate tie | 2.1 um, 17.9 um under the 20 um rule | layout, `layout/rule_margins.py` |
| space beside wide metal, least margin over M1 to M5 and TopMetal2 | 0.055 um (M1.e; M2.e 0.36 um, M3.e 2.26 um; no wide line on M4, M5 or TopMetal2) | layout, `layout/rule_margins.py` |
| wiring capacitance kept in the simulated extraction | 1148 fF of Magic's 1433 fF | extracted core |

Two planted faults are caught in that run: `tests/faults/zero_resistor_to_ground.patch` (the zero resistor's far end
on VSS) fails `phase_margin_1`, and `tests/faults/q1_unit_drawn_into_q2.patch` (one Q1 unit drawn into Q2) fails LVS.

## Bench CPU time

Each ngspice run is one thread. The CPU time of every run in that CI run was read from /proc every 2 s while it ran
and summed over the corners and samples (runs shorter than 2 s can be missed, so the counts of the short benches may
be lower than the runs made). In all, 8597 s of CPU time.

| bench | runs seen | CPU seconds | longest run |
|---|---|---|---|
| startup_hold | 23 | 3094 | 155 s (slow_cold, sample 15) |
| chop | 23 | 2885 | 150 s (slow_cold) |
| startup | 3 | 1376 | 479 s (slow_cold) |
| supply_step | 3 | 863 | 294 s (slow_cold) |
| stb, planted fault | 3 | 75 | 50 s |
| line | 3 | 74 | 41 s |
| stb | 3 | 53 | 27 s |
| tempco | 3 | 39 | 13 s |
| vout | 19 of 23 | 38 | 11 s |
| core (drawn core's configuration) | 3 | 26 | 9 s |
| core_tc | 3 | 25 | 9 s |
| op_zero | 3 | 20 | 8 s |
| start_off | 3 | 17 | 9 s |
| noise | 3 | 11 | 6 s |

## Commands

The main job is the chopped transient at the typical corner. It prints VREF (`vout_v`) and the ripple (`ripple_mv`):

    signoff sim signoff/wisref.toml chop --corner tt --samples 0

The tests, which build the gm/ID tables first, are run with:

    make test

`make layout` draws the core (build/gds, never committed) and makes the extraction that the benches simulate;
`make picture` also renews `doc/wisref_core_layout.png`. The sign-off of every row over the corners and the mismatch
samples is `make signoff`, and `.ci/run` runs the tests and `signoff run` on both configurations, `signoff/wisref.toml`
(kind models, every locked row) and `signoff/wisref_core.toml` (kind analog, the drawn core's DRC, LVS and own
rows), from a clean clone. `make crossings` and `make mismatch-split` are longer runs outside CI whose results are
recorded in `doc/`. CI installs numpy, pytest and klayout from PyPI for the tests. The project needs the `signoff` command of this machine, which judges the benches against the
locked limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failing item is on the
pending list in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, the body `wisref_body.sp` with every instance, and the top level `wisref.sp` |
| `sizing/` | gm/ID tables, amplifier and core sizing; `core.py` also types out `wisref_core.sp` and `wisref_trim.sp` |
| `layout/` | the KLayout script of the drawn core, its extraction as simulated, and the rule-margin script |
| `crossings/` | the configuration of the crossings that `make crossings` runs outside CI |
| `benches/` | ngspice decks, one a figure group, and `measure.py`, which turns their data into figures |
| `signoff/` | the two configurations, the locked limits (unchanged copies) and the pending list |
| `tests/` | pytest checks of the measurement, sizing and layout scripts; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/` | the design review tables, the notes on design failures, the crossings, the mismatch split and the layout picture |
