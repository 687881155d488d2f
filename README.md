# WISREF

WISREF is a chopper-stabilized bandgap voltage reference, built as hard IP on IHP SG13G2 for supplies of 2.7 to 3.6 V and
-40 to 125 C. A Kuijk core of npn13G2 transistors runs at its own flat point, and an rppd divider scales it to about
1.20 V at VBG. The error amplifier is chopped at its input and inside its first-stage mirror at 200 kHz, so its offset
does not reach the untrimmed output, and an RC filter removes the chop ripple before VREF. Every block is hand-written
SPICE on the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim devices, sized by the Python scripts in `sizing/`.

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
               wisref_core:  VBG ─ R4 ─ VCORE ─ R5 ─ VSS              │
                             VCORE ─ R2A ─ VA ─ Q1 (32 units)
                             VCORE ─ R2B (16 taps, TRIM[3:0]) ─ VB ─ R3 ─ VC ─ Q2 (256 units)
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 475fa57 (`signoff run signoff/wisref.toml`, fixed
seeds, 2026-12-25, 991 s of wall time on 8 cores), on the schematic netlists of the five blocks. The core is not drawn
yet, so no figure is from an extracted layout, and no figure is from a model yet. The worst value over the corners
tt, slow_cold and fast_hot is given, with the corner where it occurs.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| VOUT, frozen phases averaged | 1.14 to 1.26 V | 1.1961 to 1.2058 V | fast_hot, slow_cold | schematic |
| box temperature coefficient, -40 to 125 C | at most 60 ppm/C | 24.97 ppm/C (6.12 at tt) | slow_cold | schematic |
| sigma of VOUT, 20 mismatch samples at 27 C | at most 5 mV | 3.54 mV | tt | schematic |
| line regulation, 2.7 to 3.6 V | at most 3 mV/V | 0.195 mV/V | fast_hot | schematic |
| chop ripple at VREF | at most 3 mV | 0.251 mV | slow_cold | schematic |
| chop ripple, 20 mismatch samples | at most 3 mV | 0.834 mV | tt, sample 15 | schematic |
| start-up to 1% after a 10 us ramp, chopping | at most 300 us | 111.7 us | slow_cold | schematic |
| supply current at 3.3 V, 27 C | at most 60 uA | 48.1 uA | tt | schematic |
| phase margin, phase 1 and phase 2 | at least 55 deg | 68.9 deg | fast_hot | schematic |
| chopped mean VREF at tt | 1.14 to 1.26 V | 1.2018 V | tt | schematic |
| chopped mean VREF at every corner | 1.14 to 1.26 V | 1.1960 to 1.2055 V | fast_hot, slow_cold | schematic |
| chopped mean against the DC average | at most 2 mV | 0.264 mV | slow_cold | schematic |
| output noise at 1 kHz, thermal floor (estimate, stretch) | at most 400 nV/rtHz | 383.6 nV/rtHz (329.6 at tt) | fast_hot | schematic |
| model against transistors | at most 1.5 mV | not built | | |
| control logic bench, reset test and flow | 0 failures, 0 unknowns, no negative slack | not built | | |

The project's own rows from the design review:

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| flat point of the core alone | -40 to 125 C | 139.97 C (37.1 at tt), open | slow_cold | schematic |
| VCORE at the flat point | 0.85 to 1.0 V | 0.912 to 0.951 V | slow_cold, fast_hot | schematic |
| start-up with CLK held low and held high | at most 300 us | 111.8 us | slow_cold | schematic |
| start-up with CLK held, 20 mismatch samples at slow_cold | at most 300 us | 112.0 us (all 20 samples, 111.8 to 112.0) | slow_cold | schematic |
| operating point from VBG = 0 | 1.14 to 1.26 V | 1.1961 to 1.2058 V | fast_hot, slow_cold | schematic |
| start-up circuit current after release | at most 1 uA | 0.734 uA | fast_hot | schematic |
| current between the start-up circuit and VBG | at most 10 nA | 3.3e-8 nA | slow_cold | schematic |
| amplifier DC gain, each phase | at least 80 dB | 77.4 dB (82.9 at tt), open | fast_hot | schematic |

Rows marked open, and every part not built yet, are listed with their reasons in `signoff/pending`.

Each ngspice run is one thread. The wall time that the benches took in that run, from the time stamp of each run's
deck to that of its log, summed over the corners and samples (about 127 minutes in all; the runs shared 8 cores, so
this stands in for CPU time, which was not recorded):

| bench | runs | seconds |
|---|---|---|
| chop | 23 | 3118 |
| startup_hold | 23 | 2964 |
| startup | 3 | 1272 |
| line | 3 | 88 |
| vout | 23 | 86 |
| stb | 3 | 53 |
| tempco | 3 | 45 |
| core_tc | 3 | 36 |
| op_zero | 3 | 22 |
| start_off | 3 | 18 |
| noise | 3 | 14 |

## Commands

The main job is the chopped transient at the typical corner. It prints VREF (`vout_v`) and the ripple (`ripple_mv`):

    signoff sim signoff/wisref.toml chop --corner tt --samples 0

The tests, which build the gm/ID tables first, are run with:

    make test

The sign-off of every row over the corners and the mismatch samples is `make signoff`, and `.ci/run` runs all of it
from a clean clone. The project needs the `signoff` command of this machine, which judges the benches against the
locked limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failing item is on the
pending list in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level `wisref.sp` |
| `sizing/` | gm/ID tables, amplifier and core sizing; `core.py` also types out `wisref_core.sp` |
| `benches/` | ngspice decks, one a figure group, and `measure.py`, which turns their data into figures |
| `signoff/` | the configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | pytest checks of the measurement and sizing code; `tests/cases/` holds inputs written here |
| `doc/` | the design review table and the notes on design failures |
