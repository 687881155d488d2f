Error and noise model
=====================

The model in ``model/`` predicts VOUT over temperature, the chop ripple and duty-cycle residual, the mismatch
spread and the noise of WISREF from a handful of device parameters. Every parameter is fitted to block runs at
the corner in question, through the same models and netlists that sign-off simulates (the drawn core's
extraction and the other blocks' schematics). The bench ``model`` runs the blocks, fits, and compares the model
with a DC sweep of the whole reference at that corner, with the two frozen phases averaged.

Equations
---------

The core is solved at each temperature for the two branch currents I1 and I2 with VA - VB equal to the
amplifier's input error e:

- VA = VBE(I1/N1 - I_leak), VC = VBE(I2/N2 - I_leak), with N1 = 32 and N2 = 256 units
- VCORE = VA + I1·R2A, VB = VCORE - I2·R2B(top), VB - VC = I2·(R2B(bottom) + R3)
- VOUT = VBG = VCORE + R4·(I1 + I2 + VCORE/R5)

With e = 0 and no leakage this is VOUT = (1 + R4/R5)·VBE1 + (R2B/R3)·ΔVBE plus the R4 term of the branch
currents, as in the plan. One unit's VBE follows the VBIC form, VBE = NF(T)·VT·ln(I/IS(T)) with
IS(T) = IS27·((T/T0)^XTI·exp(-EG(1 - T/T0)/VT))^(1/NF), so EG, XTI, NF, its temperature coefficient and VBE at
27 C are fitted. The trim tap k splits the 15 tap segments into 15 - k above VB and k below. The unit counts are
read from the netlist that is simulated, by walking the core's rppd network from VBG, so a resized group is
followed.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - One npn13G2 unit at Q1's and at Q2's current density, -40 to 125 C, substrate through an ammeter
     - EG, XTI, NF, TNF and VBE at 27 C (worst fit residual about 20 uV), and the collector-substrate leakage of each unit
   * - One rppd unit (1 x 14 um) and one tap segment (1 x 0.52 um)
     - R27, TC1 and TC2 of each
   * - The amplifier in each frozen phase, VA following the core's VA(T), a bench servo on VB, a load with the core's current and small-signal resistance
     - e(T) in each phase, finite gain and systematic offset included, and the gain at the corner's temperature
   * - The amplifier open loop at its own balance point
     - Input-referred noise, and gm of the pair and the mirror
   * - The core alone with a noiseless bench servo
     - The core's own noise at VBG
   * - The filter into 10 pF
     - Its corner (tau) and its noise

The chopped error is the mean of e in the two phases, and the half difference of the two phases' VBG is the
per-phase offset that chopping turns into a square wave at VBG.

Results
-------

Runs: ``signoff sim signoff/wisref.toml model`` at each corner, at commit 5140091 (circuits as at b50e85b),
extracted core, 45 to 57 s of CPU time each. The locked row judges tt only, and an own stretch row prints the other
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Largest |model - transistors|, -40 to 125 C
     - 0.226 mV
     - 0.196 mV
     - 0.287 mV
   * - VOUT at the corner's temperature, model and transistors
     - 1.2137, 1.2138 V
     - 1.2179, 1.2180 V
     - 1.2076, 1.2073 V
   * - Box TC over -40 to 125 C, model and transistors
     - 7.33, 7.65 ppm/C
     - 21.8, 20.5 ppm/C
     - 15.1, 15.7 ppm/C
   * - Amplifier gain in phase 1 and 2 at the corner's temperature
     - 84.3, 84.1 dB
     - 80.6, 80.6 dB
     - 77.1, 77.1 dB
   * - Q2 leakage at 125 C (256 units)
     - 21.8 nA
     - 21.8 nA
     - 21.8 nA
   * - Sigma of VOUT from resistors, bipolars and both
     - 1.04, 3.17, 3.33 mV
     - 0.87, 2.43, 2.58 mV
     - 1.30, 4.26, 4.45 mV
   * - Noise at 1 kHz with the phase frozen, model and .noise
     - 411, 421 nV/rtHz
     - 374, 382 nV/rtHz
     - 475, 489 nV/rtHz
   * - Worst residual of the VBE fits
     - 18 uV
     - 37 uV
     - 19 uV

At tt the model stays within 0.07 mV of the transistors below 90 C and rises to 0.23 mV above them at 125 C. The
transistor sweep itself steps by about 0.05 mV between 85 and 95 C in each of the three runs, which the model does
not follow.
The mismatch split measured with the kit's own draws (doc/mismatch_split.rst) is 1.13 mV for the resistors and
3.01 mV for the bipolars at tt, against 1.04 and 3.17 mV here. The amplifier's gain differs from the ``stb`` figure
(82.6 dB at tt) because the model's run loads the output with the core's current and small-signal resistance
instead of the core itself.

Ripple and duty cycle
---------------------

Without mismatch the two phases of the model differ by nanovolts, so the model's ripple at nominal is nil. The
chop bench's 0.23 mV at tt comes from the switching transients, which the model does not hold. With the kit's
threshold mismatch (4.5 mV·um PMOS, 7 mV·um NMOS) on the 600 um² pair and mirror, the per-phase offset is
0.34 mV at the input, 2.47 mV per phase at VBG (2.76 mV measured in the mismatch split), 0.31 mV of ripple per
sigma at 200 kHz with tau = 19.8 us, and 49 uV of VOUT for each percent that the duty cycle is off 50 % (per
sigma of offset). model/records/ripple_duty.csv holds the ripple over duty cycle and clock frequency.

Noise
-----

The frozen-phase density at VREF is the core's own noise, the amplifier's input noise times the error gain
dVBG/de (-7.35 at tt) and the filter's own, added in power. With the clock running the amplifier's flicker
moves to the chop frequency, so the density left below it is the core's flicker and the white floor: 329 nV/rtHz
white and 419 nV/rtHz at 10 Hz at tt. ngspice has no periodic noise analysis, so the chopped figures are
estimates of the model only.

Records
-------

``make model-records`` renews model/records from a model run at tt: VOUT at every trim code and temperature
(steps of 1.96 to 2.12 mV, monotonic, 7.9 ppm/C at code 0111 and 7.3 ppm/C at code 1000), the trim transfer at
27 C, the ripple over duty cycle and clock frequency, and yield against sigma for windows of 5 to 20 mV. The
file model/records/RUN names the run.
