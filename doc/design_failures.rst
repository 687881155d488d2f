Design failures
===============

Each failure below was met while building the first cut. The run that showed it and the run that showed the fix
are named, so that either can be repeated.

Chopped output below the frozen-phase average
---------------------------------------------

- Seen: the chopped transient at tt settled 2.7 mV below the average of the two frozen-phase operating points
  (VBG 1.19910 V against 1.20178 V), against the 2 mV of ``chopped_confirms_dc``. VA - VB averaged +217 uV.
- Cause: two chopping artefacts that the DC points cannot show. The 2 um input switches pumped their channel
  charge into the core, where VB sees about 64 kohm and VA about 4 kohm, so the same charge makes an offset.
  The stage-2 device held OUT1 30 mV below the mirror gate NG, and every swap of the output chopper dumped
  that step on the pair drains' capacitance into OUT1.
- Fix: input and output chopper switches of 0.5 um (dummies 0.25 um), and M6 sized for equal gate voltages
  (12 um). The shift fell to 0.34 mV and VA - VB to 34 uV. The runs were the chop bench at tt with the cells
  changed one at a time (switches halved: 1.48 mV; quartered: 0.87 mV; with M6 matched: 0.34 mV).

Operating point on the transient fallback
-----------------------------------------

- Seen: the first DC operating point of the whole reference failed gmin and source stepping, and ngspice's
  transient fallback returned VREF at 0.49 V with VBG at 1.20 V, because the 20 us filter had not settled.
  With phase-1 guesses for the latches, the phase-2 point then failed outright.
- Cause: the phase generator's latch and the start-up circuit's self-biased cell and hysteresis latch have no
  unique solution that Newton finds from zero.
- Fix: ``benches/nodeset.sp`` guesses the working point of each latch and cell, in the phase that the
  parameter ``chopphase`` selects. The benches change phase with ``alterparam`` and ``reset``, so the guesses
  follow the clock. Both points now converge by gmin stepping.

Core sweep on a false solution
------------------------------

- Seen: the core-only temperature sweep with an ideal servo of gain 1e6 returned VBG near 0 or near -1 V at
  most temperatures.
- Cause: ngspice solves every temperature point afresh, and the loop with an ideal servo has solutions at zero
  current (where VA - VB is microvolts) and with forward-biased substrate junctions.
- Fix: the servo in ``benches/core_tc.sp`` adds 1.2 V to its output and is clamped to 0.6 to 2.0 V, where the
  core has one solution.

Self-heating of the bipolars
----------------------------

- Seen: the npn13G2 thermal node gave 'temperature limiting function received NaN' at zero current, and the
  start-up circuit's transient stopped with 'timestep too small' at 125 C.
- Cause: the kit's self-heating network (rth of a few kK/W) at currents where it heats each unit by a few mK.
- Fix: every npn13G2 instance has ``selft=0``. At the core's currents self-heating is about 2 mK a unit.

Amplifier gain at fast_hot
--------------------------

- Seen: the stb bench at fast_hot gave 67 dB of amplifier gain (loop gain over the core's feedback factor)
  against the 80 dB of ``amp_gain_1`` and ``amp_gain_2``, with 82 dB at tt. The finite gain is not chopped,
  and at 67 dB it lowers VOUT by about 4 mV at 125 C.
- Cause: at ff and 125 C the input common mode is 0.47 V and the pair's VSG only 0.46 V, so the tail sat at
  0.93 V, while the L = 24 um mirror held the pair drains at 0.73 V. The pair was left with 0.2 V across it,
  at the edge of saturation in weak inversion, and its output resistance collapsed.
- Fix so far: mirror at L = 16 um with the same 600 um2 (VGS 0.71 V instead of 0.80 V at tt), and M6 resized
  for equal gate voltages (32 um). The gain at fast_hot rose to 77.4 dB with 69 degrees of margin, and the
  chopped shift at tt stayed at 0.16 mV. The row stayed open at 77.4 dB, and the crossing ss_hot (ss, wcs,
  2.7 V, 125 C) gave 73.9 dB.
- Attempt 2: the pair's wells moved from TAIL to VDD, whose body effect lifts TAIL by 0.5 to 0.7 V (1.53 V at
  ss_hot), so the pair keeps about 0.95 V across it and its gm/gds rises from about 1450 to 3100. The mirror, whose
  offset the output chopper removes, went to 150 um by 24 um (3600 um2 a side) for output resistance and a lower NG
  (0.54 V at ss_hot). M6 was resized from the tables to the new NG (128 um by 1 um), and CC (3.06 pF) and RZ
  (37 kohm, zero at 1.5 MHz) were retuned for the margin that the wells at VDD cost. With the wells at TAIL the best
  found at ss_hot was 78.9 dB, even with larger mirrors. Longer stage-2 devices do not help, since the core loads
  VBG with about 45 kohm, far below the drain resistance of M6 and M7.
- Result of attempt 2, ``stb`` in each phase: 88.3 dB at tt, 87.8 dB at slow_cold, 85.6 dB at fast_hot, 80.9 dB at
  ss_hot and 87.6 dB at ff_cold, with 66.8, 68.7, 64.7, 71.3 and 63.0 degrees of margin. The chopped mean against
  the DC average was 0.14 mV at tt and 0.15 mV at fast_hot.
- Attempt 2 broke the reference at slow_cold, which its own runs had not covered. In the held-clock start-up VBG
  fell to about 0 V within half a microsecond of each release of RUN, the start-up circuit fired again, and the run
  never settled (stopped after 15 minutes). In ``supply_step`` a 1 us up-step pulled VBG to 0.41 V with RUN high.
  The same benches with the first-cut amplifier in the same tree settled in 112 us (133 s of run time). While RUN is
  low the loop drives OUT1 high, and at release the four times wider M6 empties VBG faster than the first stage
  can slew OUT1 back. A closer look showed the 3600 um2 mirror still at NG = 0.36 V at the first release, so the
  first stage drove OUT1 high whatever its input, and at each later firing CC pumped OUT1 to 2.36 V through the
  floating source of M6. On the 10 ns supply step the wells at VDD lifted TAIL from 1.84 to 2.80 V. The amplifier
  went back to the first cut (77.1 dB at fast_hot, 73.9 dB at ss_hot).
- Attempt 3: the wells stay at TAIL, and the chopped mirror is cascoded. M3 and M4 are short (26 um by 4 um, NG
  0.51 V at fast_hot and 0.56 V at ss_hot), so the pair keeps its drain headroom and the mirror charges quickly at
  release, and cascodes M3C and M4C (34 um by 2 um) take away the mirror's output conductance. The cascode gate
  came from one more 1.25 uA bias unit into a diode over 200 kohm. The pair grew to 250 um by 4 um, M6 was resized
  for the new NG (104 um by 1 um), and CC and RZ were retuned. Single runs gave 94.5 dB at tt, 96.1 dB at
  slow_cold, 87.5 dB at fast_hot, 83.2 dB at ss_hot and 96.3 dB at ff_cold, 68 to 78 degrees of margin, and the
  held-clock start-up and the supply steps at slow_cold passed.
- Attempt 3 was withdrawn after the whole sign-off run (``.ci/run`` on a clean clone of commit e3022e4). Its
  operating points no longer converge from the benches' guesses at every supply. The line sweep at tt fell back on
  ngspice's transient operating point at its first point (VREF 0.476 V, so 410 mV/V), the start-up current bench
  at fast_hot settled with RUN at 1.1 V (84.5 uA), and at the passive crossings the supply-step bench started from
  the same fallback. The first cut's operating points converge in every bench at the sign-off corners. The rows stay open
  at the first cut's 77.1 dB at fast_hot after three recorded attempts. A fourth attempt would start from attempt 3
  and give its cascode node operating-point guesses that hold at every supply.
- Attempt 4, once every other part of the specification was built: attempt 3's amplifier with guesses for its
  cascode node in ``benches/nodeset.sp`` (CASC 0.87 V, OUT1 and NG 0.63 V), in a separate checkout, screened bench
  by bench with ``signoff sim`` at the three corners and the stb crossings. The gain held (``stb`` read with
  ``benches/measure.py``: 94.5, 96.1 and 87.5 dB at tt, slow_cold and fast_hot, 83.2 and 96.3 dB at ss_hot and
  ff_cold, 68 to 78 degrees of margin), but in the screens of
  this attempt and its variants some operating points still fell back on ngspice's transient solution (tempco at
  tt and slow_cold and supply_step at slow_cold in one screen, line at slow_cold in another), and at fast_hot one
  frozen phase settled with RUN at 1.1 V. It was not taken, and the rows stay open at 77.1 dB.
- Attempt 5, once every bench failed on the transient fallback: attempt 3's amplifier with its cascode gate set
  by a long diode (M10, 1.9 um by 8 um, fed by M11 at 1.25 uA) in place of the diode over 200 kohm, so the bias
  has one node fewer. The runs that screened it found two causes of the earlier losses, neither in the
  amplifier. At every corner but tt the benches' first Newton solve failed, for the first cut too, because the
  core had no guesses and the start-up circuit's and amplifier's guesses were fixed at tt values (TAIL 0.3 V off
  hot, PBIAS and the latches at the corner's supply while the line and supply-step benches start at 2.7 V). Gmin
  stepping then decided the state, and the start-up circuit has a metastable DC point (RUN 1.1 V, ARMED 1.7 V,
  HOLD 3.2 V, DECIDE 0.4 V at fast_hot) that the first cut reaches as well: started there, it converges in 22
  iterations. Attempt 3's cascode node steered gmin stepping into it in 4 of 6 perturbed runs of start_off at
  fast_hot, the first cut in none, and the long diode in none of 12.
- Fix of the guesses (``benches/nodeset.sp``): every analog guess follows the corner's temperature (set from
  .temp by ``benches/corner_guess.sp``) and the supply that the bench starts at, and the core's nodes are guessed.
  The nominal points then solve at the working state at tt, slow_cold, fast_hot, ss_hot and ff_cold, by plain
  Newton at tt and fast_hot and by gmin stepping at 2.7 V. With mismatch, gmin stepping still ended two of 20
  vout samples of attempt 5 at fast_hot (one of 20 of the first cut) on the metastable point. Such a phase is
  solved again from the other phase's point (``benches/vout.sp``), and rows hold RUN high in every DC bench.
- Result of attempt 5, ``stb``: 94.5 dB at tt, 96.3 dB at slow_cold, 87.4 dB at fast_hot, 83.6 dB at ss_hot and
  96.4 dB at ff_cold, beta 0.136, so 1.2 V/(A beta) is 0.17, 0.14, 0.38, 0.58 and 0.13 mV, with 68 to 78 degrees
  of margin in both phases. The chopped run at tt gave 0.24 mV against the DC average and 49.4 uA. Its mirror of
  26 um by 4 um has a sixth of the first cut's area, so the per-phase offset is larger (up to 14 mV at VOUT in
  the fast_hot samples), which chopping removes from the mean and the filter from the ripple.
- Variants dropped on the way: attempt 3 with no amplifier guesses or OUT1 alone (fast_hot still half released);
  a self-biased cascode with a resistor in each branch (91.5 dB at tt, 76.1 dB at ss_hot, and at fast_hot the
  output cascode in triode with VBG at 1.162 V); a self-cascode mirror (69.2 to 70.6 dB at ss_hot for three
  sizings); attempt 3 with a cascode bias two or four times stiffer, or a doubled M9 (landing still unreliable).

Solver stops in mismatch samples
--------------------------------

- Seen: in the mismatch runs, one chopped transient at tt (sample 19) and two held-clock start-ups at
  slow_cold (samples 7 and 11) stopped with 'timestep too small' at a bipolar or at the amplifier's tail.
  Once those ran, the operating point from VBG = 0 of sample 11, solved in the same deck, fell back on a
  transient operating point and failed, which voided that sample's start-up figures too.
- Cause: numerical. The same samples ran to the end with a looser current and charge tolerance, and with
  gmin raised (which we did not keep, because it moved VOUT by 0.36 mV).
- Fix: ``abstol=1e-11 chgtol=1e-16`` for every run (the DC points of the sample checked did not move), and
  the operating point from zero in a bench of its own (``op_zero``), so that it no longer shares a run
  with the sampled start-up transients. A further cold sample (20) then stalled mid-ramp with 50 ns steps.
  A 0.5 us step limit carried it but stalled seven others early in the ramp, so the held start-up bench
  now steps at 20 ns at most, with which all 20 samples and the plain run at slow_cold completed.

Core flat point over the corners
--------------------------------

- Seen: the core alone with the bench servo (``core_tc``) put the flat point of VBG at 38 C at tt, 146 C at
  slow_cold (the same at ss, 125 C, 2.7 V, since the servo removes the supply and the sweep removes the corner's
  temperature), -17 C at fast_hot, -109 C with wcs passives and bcs bipolars, and 208 C with bcs passives and wcs
  bipolars. Box figures 6.1, 25.9, 12.4, 25.1 and 40.1 ppm/C.
- Cause: every ratio in the core is of one rppd unit, so the passive corner acts only through the absolute
  resistance, which sets the branch currents and so VBE at 27 C. The bipolar corner moves VBE through IS. A VBE
  error of 10 mV tilts VBG by about 40 uV/K, while the curvature is only about 1.2e-7 V/K², so the flat point
  travels far.
- Sensitivities measured at tt (slope of VBG at 27 C, VBG): one more unit in R2B +35 uV/K and +10 mV, one fewer in
  R2A +77 uV/K and +22 mV, one more in R3 -88 uV/K and -25 mV, one more in R4 +89 uV/K and +65 mV, one fewer in R5
  -2.3 uV/K and +6.8 mV, and 0.05 um more on each of the 15 trim tap segments -1.8 uV/K. The corners tilt the
  curve almost uniformly, so one tilt sets all of them.
- Attempt 1 (first cut): the sizing model's own choice, centred on its own curve. Its curvature is about twice the
  kit's VBIC, so the simulated flat point at tt landed at 38 C rather than near 42 C.
- Attempt 2: the tilt that holds the flat point inside -40 to 125 C at tt, slow_cold and fast_hot is 4.5 to
  6.1 uV/K downward. R5 of 24 units (was 26) and tap segments of 0.52 um (was 0.50 um) give it. Core alone:
  17 C, 121 C and -36 C, box 7.5, 21.5 and 15.5 ppm/C at tt, slow_cold and fast_hot; -130 C and 29.2 ppm/C with wcs
  passives and bcs bipolars; 186 C and 35.9 ppm/C with bcs passives and wcs bipolars. The worst of the five fell
  from 40.1 to 35.9 ppm/C. The tilt that minimises that worst case alone (about 9.5 uV/K down) would give 32.6 ppm/C
  but put fast_hot's flat point at -53 C. The whole reference (``tempco``) gives 7.6, 20.5 and 15.7 ppm/C at the
  three corners. VBG at tt rose from 1.2019 to 1.2138 V and the divider current from 9.9 to 10.7 uA.
- Runs: ``signoff sim crossings/wisref.toml core_tc --corner tt,slow_cold,fast_hot,tt_wcs_passives,tt_bcs_passives``
  before and after, and single-unit changes of the core netlist at tt for the sensitivities.

Extracted core six times slower than its schematic
--------------------------------------------------

- Seen: with the drawn core's extraction in place of its schematic, the chopped transient at tt ran for over
  eight minutes of CPU time where the schematic takes under three. A 10 us cut of the same deck took 252 s against
  17 s for the schematic.
- Cause: three differences between Magic's netlist and the schematic. Magic writes each npn13G2 with its size only,
  so the kit's default selft=1 switched on a thermal node in every unit (the schematic has selft=0). The 72 dummy
  units of the ring, with all four terminals on VSS, cost three times the schematic's time on their own. And Magic
  extracts every rppd as the device plus its poly body as a separate floating conductor (2.4 fF for a 14 um unit,
  0.08 fF for a 0.52 um tap segment), which signoff holds to ground through 1e15 ohm; those 142 floating nodes
  cost a further factor of six.
- Fix: ``layout/extraction.py`` makes the netlist that the benches simulate (the ``extracted`` key of the core in
  both configurations) from Magic's. It sets selft=0 on every npn13G2, leaves out the shorted dummies as LVS does,
  and joins each floating rppd body to VSS, since the kit's rppd model already carries the body's capacitance to
  the substrate. It fails unless there is exactly one floating net for each rppd. The netlist keeps 1.15 pF of
  Magic's 1.43 pF of wiring. The 10 us cut then took 17.8 s, and the core alone gives the same box figure as its
  schematic (7.54 ppm/C at tt).

Start-up circuit fired again on supply steps
--------------------------------------------

- Seen: ``supply_step`` at tt (VDD stepped from 2.7 to 3.6 V in 10 ns while chopping) pulled RUN to 0 V and moved
  VREF by 20.6 mV.
- Cause: XCD, the cap_cmim from DECIDE to VDD that makes RUN start low on the power-up ramp, stayed on DECIDE
  after release, and only the comparator's mirror (about 75 nA) pulled DECIDE back. A fast step lifted DECIDE above
  the threshold of MN5 and fired the circuit.
- Fix: XCD sits on its own node DRAG, which reaches DECIDE only while RUN is held low and is shorted to VDD after
  release, through pairs that connect and cut on HOLD and ARMED so that no charge lands on DECIDE. ARMED now rises
  on a starved current into a 37 fF cap_cmim, so RUN falls only after DECIDE has stayed high for 1.5 to 2.5 us over
  the corners, longer than a step glitch. The threshold switch to BASE is gated by RUN alone, because a THRESH left
  floating through that delay rode up with TAIL and made the circuit oscillate at slow_cold.
- Runs: ``supply_step`` 2.31, 2.70 and 1.88 mV at tt, slow_cold and fast_hot, RUN at 0.988 of the supply or more;
  ``startup_hold`` at slow_cold 112.0 us; ``startup`` at slow_cold 111.8 us; ``start_off`` at fast_hot 0.734 uA.

Phase margin of a loop that is not stable
-----------------------------------------

- Seen: with the output chopper's phases exchanged (a positive-feedback loop) the ``stb`` figure at tt was
  250 degrees, and with the Miller cap on the diode side of the mirror, whose loop gain leads by up to 170 degrees
  below the crossing, it was 309 degrees. Both passed the 55-degree rows.
- Cause: ``phase_margin`` took 180 degrees plus the unwrapped phase at the crossing, less whole turns of the phase
  at the lowest frequency, which is right only for a negative-feedback loop whose phase lags.
- Fix: a loop whose gain is negative at the lowest frequency gets its margin 180 degrees lower, below zero, and a
  phase that leads its low-frequency value by more than 60 degrees below the crossing is refused as having no
  phase margin. ``tests/test_measure.py`` holds both cases and a loop past -180 degrees; the working loop's figures
  did not move (66.8 degrees at tt in the run that checked it).

Model short at the hot end
--------------------------

- Seen: the first model run at tt (commit 70f036c) stayed within 0.07 mV of the transistor sweep up to 85 C and
  fell 0.54 mV under it at 125 C. VC of the model sat 0.11 mV above the transistors' there, with VA and the
  amplifier's error equal.
- Cause: two fits. The collector-substrate leakage was taken as the exponential of a quadratic in T through the
  whole sweep, which bent to fit the solver's constant floor of about 0.6 pA a unit at the cold end and gave 27 %
  too little leakage at 125 C (6 nA over the 256 units of Q2). And one VBE law with one emission coefficient was
  fitted through units at fixed currents of Q1's and Q2's densities, whose chord slope misses the local one where
  PTAT currents run 30 % above their 27 C value.
- Fix: the leakage is a floor plus a junction's T^3·exp(-EG/kT) law, and each density gets its own VBE law, fitted
  to two units fed PTAT currents 1.2 times apart. The error at tt fell to 0.23 mV (0.20 mV at slow_cold) at
  commit 6f580cc.

Amplifier gain run of the model at fast_hot
-------------------------------------------

- Seen: with the fits above, the model bench at fast_hot stopped in the amplifier block run (operating point
  failed with gmin and source stepping) at the start of the sweep from 25 C down with the output stepped 10 mV.
- Cause: the stepped sweep started afresh from the nodeset at an output that the unstepped solution did not seed.
  Looser tolerances did not help.
- Fix: the gain is taken from one operating point at the corner's temperature with the step, against the
  unstepped sweep there, which is all that the model reports. fast_hot then gave 0.29 mV (commit 5140091).

Amplifier block run of the model in the wrong phase
---------------------------------------------------

- Seen: ``.ci/run`` on a clean clone of b98f04c, on a machine that did not build it, stopped the bench ``model`` at
  tt with a singular matrix in the amplifier block run, so the row ``model`` went unmeasured and the planted fault
  ``trim_taps_reversed`` caught nothing. The same run here, at b98f04c, reached both frozen phases of that block
  run through ngspice's transient fallback (dynamic gmin, true gmin and source stepping all failed), so its
  figure passed by luck.
- Cause: the block decks drove CLK of ``wisref_phase`` with vdd·(1 - chopphase) directly, without the inverting
  clock driver of ``benches/clock.sp``. The run called phase 1 was phase 2, its guesses for the phase outputs
  contradicted the phase generator's latches, and with reltol=1e-7 the solver's path decided. The noise run,
  with CLK at 0 and so truly in phase 1, was biased with the other phase's error, and ``phase_offset_model_mv``
  had the wrong sign.
- Fix: every block deck drives CLK through ``benches/clock.sp``, and takes the guesses for the amplifier and the
  phase generator from ``benches/nodeset.sp``, so they follow chopphase exactly as the benches' own do. Both frozen
  phases of the amplifier run now solve without any stepping at tt, slow_cold, fast_hot, ss_hot, ff_cold and
  tt_wcs_passives (the model bench at commit 44ab371). A run whose log shows the transient fallback now fails.
- The amplifier run keeps reltol=1e-7, vntol=1e-10 and abstol=1e-15. At the sign-off tolerances the same deck
  stopped with VBGA 38 uV from its solution on a 50 mV output step at tt (an input error of 37 uV where 1.2 uV
  is right), and the 10 mV step that gives the gain moved it by 0.4 dB. The errors that this run measures are
  microvolts.

Operating point from zero at ff_cold
------------------------------------

- Seen: ``op_zero`` at the crossing ff_cold (ff, bcs, 2.7 V, -40 C) fell back on the transient operating point
  and read VREF 0.557 V, the filter not yet charged. Solved with no guesses at all, it fell back at tt and at
  tt_bcs_passives instead.
- Cause: the reference has latches, a self-biased cell and the loop's own zero state, so where Newton ends from a
  far guess depends on its path. At -40 C the extracted core started from zero turned the matrix singular in the
  first iterations, and the guesses of a zero state (RUN low, latches held) steered gmin stepping away.
- Fix: the loop starts at zero (VBG and VREF guessed at 0 V, the core's nodes at 0 V) while the latches and bias
  cells are guessed in their working states. The point is solved at 25 C and followed by DC sweeps to -40 C and
  125 C, and the figure is VREF at the corner's temperature. It solved at every corner and crossing, at the
  working point: 1.2138, 1.2180 and 1.2073 V at tt, slow_cold and fast_hot, 1.2221, 1.2096, 1.2040 and 1.2260 V
  at ss_hot, ff_cold, tt_wcs_passives and tt_bcs_passives.

Chopped run's starting point at ff_cold
---------------------------------------

- Seen: at ff_cold the chopped transient's operating point, with VREF held at the frozen-phase average by
  ``.ic``, turned singular and fell back on the transient solution, though both frozen-phase points before it
  solved. The run then did not settle in 60 us. Later, two mismatch samples at tt did the same.
- Cause: the transient's operating point started from the corner's guesses, with VREF held away from VBG by half
  the phase offset, and Newton lost its way from there.
- Attempt: VBG held with VREF at the average. ff_cold then solved, but in 17 of 20 mismatch samples at tt the
  held VBG drove the first stage of the mismatched amplifier to its rail, which the filter then took periods to
  forget (the runs did not settle). VBG held at its own phase-2 value fell back in the samples.
- Fix: ``chop`` and ``supply_step`` hold VREF alone, as before, and set every guess from the phase-2 point that
  was just solved (``benches/guess_refresh.sp``) before the transient, which starts in phase 2.

DC sweeps accepted short of the solution
----------------------------------------

- Seen: the first solver check (the DC benches at reltol=1e-5 against the sign-off's 1e-4, first-cut amplifier)
  moved ``tempco`` by 0.24 ppm/C at each corner, ``op_zero`` at fast_hot by 47 uV and the core's flat point
  (``core_tc``) by 0.3 to 4.8 C. The core alone at tt jumped by 52 uV between 85 and 90 C at reltol=1e-4 and ran
  smooth at 1e-5. The operating points of ``vout`` and the loop gain of ``stb`` did not move.
- Cause: a DC sweep starts each point from the last one, and at reltol=1e-4 Newton may stop 120 uV from VBG's
  solution. Under the loop's gain of 1e4 (the amplifier's, or the core bench's servo) it accepted points up to
  50 uV short, in segments. A single operating point ends its gmin stepping at full accuracy, so ``vout`` did not
  show it.
- Fix: the sweeps (``tempco``, ``line``, ``op_zero``, ``core_tc``) include ``benches/dc_solver.sp``, which sets
  reltol=1e-6 for them alone. Their figures then equal those at 1e-5 within the digits printed, and every corner
  converges. Looser sweeps were not kept, and the transients keep the sign-off's 1e-4.
- The tight sweep put the core's flat point at 125.5 C at slow_cold, outside -40 to 125 C, where the loose one
  had read 120.7 C. The tap segments grew from 0.52 to 0.53 um, which tilts every corner by about -0.36 uV/K: the
  flat point is now 15.4, 123.8 and -39.2 C at tt, slow_cold and fast_hot, box 7.45, 21.5 and 15.5 ppm/C (core
  alone, extracted, at commit of this note's landing). The core was redrawn and is clean in DRC and LVS.

Chopped run's operating point at slow_cold
------------------------------------------

- Seen: on a clean clone on another machine, ``chop`` at slow_cold had not finished after 30 minutes; here the
  same run sat in dynamic gmin stepping on its first frozen-phase point for over five minutes before it was
  stopped. The fifth attempt's amplifier adds the cascode nodes CASC, C1 and C2, and the guesses of
  ``nodeset.sp`` for -40 C and 2.7 V, fitted to earlier points, no longer led Newton to the point.
- Fix: ``chop`` and ``supply_step`` solve their frozen phases as ``vout`` does, at 25 C and followed by a DC
  sweep to the corner's temperature (``benches/phase_points.sp``, which all three share), at the sweeps'
  tolerance of ``dc_solver.sp``; the transient's guesses are then set from phase 2's last point, and the
  transient runs at the sign-off's reltol. ``chop`` at slow_cold now takes about two minutes.

Start-up at fast_hot stopped on a time step
-------------------------------------------

- Seen: ``startup`` at fast_hot stopped at 4.78 us with 'timestep too small' on a diode-connected bipolar of the
  core, on the clean-clone run and here alike.
- Cause: at fast_hot the start-up latch releases RUN while the 10 us ramp has brought VDD to only 1.7 V. The
  ramp before it is smooth, so the step had grown to the 100 ns limit, and the solver met the latch's
  regenerative flip from that step.
- Fix: the start-up transient takes at most 50 ns a step. A tighter abstol (1e-12) carried the run as well, at
  the same cost; a 20 ns limit cost 17 % more points. The circuit is unchanged.

Line and loop-gain points at ff_cold
------------------------------------

- Seen: at the ff_cold crossing (ff, bcs, 2.7 V, -40 C), once ``op_zero`` and ``chop`` solved there, ``stb``'s
  operating point fell back on ngspice's transient one (its post refused the figures), and ``line``'s first
  supply point failed outright after the fallback.
- Attempts: ``line`` solved each phase at 25 C and followed it to -40 C by a temperature sweep, then ran its
  supply sweep from guesses set to the last point, after a reset and then without one; its first point fell
  back both times, because a new DC analysis starts its operating point afresh.
- Fix: ``stb`` solves both phases with ``phase_points.sp`` and starts its AC runs from guesses set to each
  phase's point, which converges at the sign-off tolerance. ``line`` runs one nested sweep a phase, the supply
  inside the temperature from 25 C to the corner's in steps of 15 C or less, and takes the corner's ten points,
  so that every point starts from a solved neighbour. Both then solved at every corner and crossing, with the
  same figures as before within 10 nV/V and 0.001 dB (about 65 s of CPU a corner for ``line``, from 43 s).

Model's amplifier step at ff_cold
---------------------------------

- Seen: the model bench at the ff_cold crossing stopped, because the amplifier block run reached two operating
  points only through ngspice's transient fallback (the post refuses such a log). They were the points with the
  output moved by 10 mV, solved directly at -40 C from the guesses.
- Fix: the step point is the last point of a DC sweep from 25 C to the corner's temperature, as the block run's
  other sweeps are. The model bench then solved at ff_cold (0.150 mV against the transistors). At tt the model's
  printed amplifier gain moved from 95.2 and 95.4 dB to 96.4 and 96.6 dB: the 10 mV step moves the input by
  about 0.16 uV, near the run's solve tolerance (reltol=1e-7 on 1.2 V), so that figure carries about a decibel of
  solver path. The loop gain of record is ``stb``'s AC figure; the model's VOUT error did not move.

Sign-off over its CPU budget
----------------------------

- Seen: ``.ci/run`` on a clean clone of c4b2026 took 15,206 s of CPU (user and system), about 127 minutes on the
  2-core machines that CI may run on, against 120 minutes. The held-clock start-ups at 20 ns steps, the chopped
  runs of 60 us, the chopped start-up and ``vout`` took 80 % of it.
- Chopped runs: VREF carries no DC load, so its final mean is VBG's mean over a chop period, and VBG's period
  means agreed within 0.1 uV from the first whole period of a 60 us run at tt. The chopped mean now comes from
  VBG's settled periods and the ripple from VREF with the filter's drift removed (``measure.chop_figures``), and
  the run is 25 us (four settled periods at every sample checked). At tt the mean of 20, 25, 30 and 60 us runs
  agreed within 0.1 uV and the ripple to the digit. The old reading from VREF gave 0.88 of the true shift against
  the DC average (0.238 against 0.313 mV at tt), and its ripple included the drift over ten periods (0.213 mV at
  tt where the ripple is 0.025 mV).
- Step ceiling of the chopped runs: 100 ns and 25 ns were both slower than 50 ns (39.7 s and 45.5 s against
  28.6 s for 25 us at tt), so 50 ns stays.
- Charge tolerance: the configuration's ``chgtol=1e-16`` made the solver take about 270 steps under 0.1 ns at
  every clock edge. At ngspice's own 1e-14 C the 25 us chopped run at tt took 1,963 time points and 9,116
  iterations instead of 4,031 and 16,228, and its figures moved by 0.85 uV (mean), 0.06 uV (ripple) and 3 nA
  (supply current). All 20 chopped samples at tt and the supply steps at every corner then ran through. The
  chopped start-up at tt ran through too with C_F in ten plates, but with four plates it stopped mid-ramp
  with 'timestep too small' at a core bipolar in the clean-clone run, so ``startup`` takes the finely stepped
  ramp and 1e-16 C of the held start-ups below (196.85, 233.43 and 165.17 us at tt, slow_cold and fast_hot, at
  373, 455 and 280 s of CPU).
- Held-clock start-ups: 100 ns steps instead of 20 ns gave 112.09 us at slow_cold against 112.1 us before the
  filter changed, a quarter of the CPU. Over the 20 samples at slow_cold, three (5, 7 and 18) then stopped
  mid-ramp with 'timestep too small' at a core bipolar at 1e-14 C, and one (4) at 1e-16 C. The ramp is now a
  PWL with a corner every 20 ns up to 12 us (``benches/ramp_fine.sp``, typed out by ``benches/ramp_fine.py``),
  so the steps stay at 20 ns or less through the ramp and 100 ns after it, with 1e-16 C in that deck: all 20
  samples ran through (233.7 to 237.1 us), at 1,625 s of CPU for the 21 runs against 837 s for the plain 100 ns
  ramp that failed.
- Every start-up run now ends five chop periods after VREF has come within 0.8 % of VBG
  (``benches/settled_stop.sp``), and the settling time is judged against VBG's last period, where VREF is
  heading, so the run need not wait for the filter's tail.
- Dropped: the frozen phases followed in 15 C steps instead of 5 C. The spread of ``vout`` stayed at 2.94, 2.28
  and 3.92 mV at tt, slow_cold and fast_hot, but in the clean-clone run ``stb`` at slow_cold started its AC
  point from guesses 1 uV away from those of the 5 C path, and Newton wandered in gmin stepping for over 26
  minutes; with 5 C steps it solved directly. Most of each ``vout`` run is the gmin stepping of its first
  point at 25 C anyway, not the sweep.
- Dropped: solving phase 2 from guesses set to phase 1's point at 25 C. It saved the second gmin stepping in
  about half of the mismatch samples (2.2 s instead of 13 s for fast_hot sample 18), but with the start-up
  cell's floating SPLIT1 and SPLIT3 refreshed too, the nominal run at slow_cold hit a singular matrix, failed gmin
  and source stepping and took the transient fallback (phase 2 at 0.183 V), and with those two nodes left at
  their fixed guesses, slow_cold sample 4 of the unloaded chop runs failed the same way. Both phases start from
  the fixed guesses again.
- Dropped: KLU as the sparse solver, which refused the benches' nodesets ('KLU mode cannot create a new
  element').
- Runs: ``signoff sim`` of ``chop`` at tt with 20 samples, ``startup_hold`` at slow_cold with 20 samples, ``vout``
  at tt, slow_cold and fast_hot with 20 samples, ``startup`` at tt and fast_hot, ``supply_step`` at every corner,
  all at commit eae1e54 or the edits before it; standalone reruns of the same decks for the step counts.

VREF unloaded
-------------

- Seen: with VREF unloaded, which the pins allow, the filter's time constant falls by about a quarter. The
  supply step at slow_cold moved VREF by 3.43 mV against the 3 mV row, and the chopped ripple of the worst of
  20 samples at fast_hot reached 2.60 mV.
- Cause: C_F of 29.4 pF was only three times the largest load, and the worst sample at fast_hot chops VBG by
  28.7 mV (the two frozen phases' VOUT differ by that much).
- Fix: C_F of 73.5 pF, with R_F unchanged, so tau is 37 us unloaded and 42 us into 10 pF at tt. In a first cut
  of ten plates of 70 um, unloaded, the supply steps moved VREF by 1.14, 1.46 and 0.97 mV at tt, slow_cold and
  fast_hot, and the worst sample at fast_hot had 1.01 mV of ripple (sample 6). The price is start-up time:
  196.9 us chopped at tt, 165.2 us at fast_hot and 233.8 us with the clock held at slow_cold (237.1 us for the
  slowest sample), against the 300 us row.
- Ten plates failed the DC solves: each kit plate adds a node behind its 55 mohm series resistor, and in the
  clean-clone run ``line`` and ``chop`` at slow_cold and two ``vout`` samples there fell back on the transient
  operating point (``line`` at slow_cold solved with the same netlist cut to four plates). Guesses for the
  filter's inner nodes mended ``stb`` but not ``line`` or ``chop``. C_F is now four plates of 110.7 um, so the
  DC matrices are those of the released filter, and ``line``, ``chop`` and ``stb`` at slow_cold solved as
  before (0.0181 mV/V, 73.3 degrees). In the clean-clone run at eb82997 the four plates give the same figures as
  the ten: supply steps of 1.14, 1.47 and 0.97 mV unloaded, and ``make ripple-unloaded`` a worst sample of 0.781,
  0.578 and 1.009 mV at tt, slow_cold and fast_hot.
- Not tried: a lower per-phase offset (a larger input pair or mirror). It would move the amplifier's gain,
  phase margin and noise rows, which the filter leaves as they were (70.06 degrees and 87.36 dB at fast_hot).

Curvature branch: gain against Q3's own resistance
--------------------------------------------------

The branch draws (VBE2 - VBE3)/R6 from the core, Q3 carrying a VBG/rppd current (x3 = -0.06, the wisref_curv
block bench). The figures below are the model's equations with the tt block runs of the bow split (run 59ab116),
Q2's and Q3's leakage returned, unless a transistor run is named.

- Attempt 1, Q3 of 32 units at Q2's density with R6 from VC (150 kohm rule met, Z 104 kohm): Q3's own
  resistance VT/I3 (150 kohm at 0.17 uA) dominates R6. The branch current then goes as ln(T/T0), which is
  concave, so the bow fell only from 1.66 to 1.56 mV at the best R6. Dropped.
- Attempt 2, R6 from a node VN ten R3 units above VC, Q3 of 32 units at 1.13 uA (6.6 times Q2's density, VN's
  share of dVBE matching VBE3 - VBE2 at 27 C): bow 0.16 mV, but VN's transimpedance to VBG is 300 kohm, the
  gain on an error in series with R6 is 3.0, so R6 alone puts 98 nV/rtHz at VREF and Q3's mismatch 1.4 mV.
  Nodes near VC keep the 150 kohm but leave the same concave shape (two units up: 143 kohm, bow 1.44 mV).
  Dropped.
- Attempt 3, Q3 of 32 npn13G2 instances of ten emitters (320 emitters, the kit draws its 10 % area spread for
  each instance) at Q2's density, I3 = 1.7 uA, R6 of three units from VC: model bow 0.68 mV once the counts
  were refitted for the tilt that the branch adds (R2B 55, R4 5, R5 23, box 4.1 ppm/C). On the transistors
  (schematic core, bow bench, commit 9c2df31 on the branch curvature-integration) the bow is 0.502, 0.494 and
  0.523 mV at tt, slow_cold and fast_hot, against 2.07, 2.05 and 2.10 mV with R6 opened. The model shows the bow falling to 0.29 mV with I3 at 2.4 uA, which the
  3 uA budget of the branch does not leave.
- Kept: attempt 3, with I3 raised by a tenth to 1.87 uA (R_VI 2.6 Mohm), which the model had shown to lower
  the bow: 0.390, 0.382 and 0.423 mV at tt, slow_cold and fast_hot on the extracted core (bow bench, branch
  integrate2, commit cda8711), against 2.07, 2.05 and 2.07 mV with R6 opened. The branch then draws 2.91 uA
  at tt. It is not on main (see the next note).

Leakage replica stalls the first Newton solve
----------------------------------------------

- Seen: with the curvature branch in the reference, every operating point of the whole reference needed
  dynamic gmin stepping, and the vout bench took 79.5 s at tt on the schematic against 5.6 s before
  (commit 9c2df31). Over 63 runs of vout alone that is about 5,000 s of CPU, past the whole CI budget.
- Cause, narrowed by single operating points at tt: the replica units. Two npn13G2 with collector, base and
  emitter on VREP, held by an ideal source at 2.83 V or at 0.6 V, were enough to force gmin stepping; with
  base and emitter on VSS as well, and with the internal substrate nodes given nodesets. Without the replica,
  Q3, R6 and an ideal branch current converged directly. The real wisref_curv without replica units stalled
  too, its VREP diode then floating.
- Root cause, on one device: an npn13G2 whose intrinsic collector carries no current never meets Newton's test
  (20,000 iterations at reltol 1e-6 or 1e-2), while one with VBE of 0.25 V or more (about 1 pA) converges in a
  few. The kit's VBIC card reduced one parameter at a time still fails with only level 9, rci, vo and hrcf
  left, the quasi-saturation terms of the intrinsic collector resistance, and a VBIC card of ngspice's defaults
  converges in four iterations. ngspice's first guess puts every VBIC junction at its critical voltage (about
  1.05 V) unless the instance is marked off, and from there such a unit never recovers.
- Fix, on the branch integrate2 (commit cda8711): the benches mark the eight replica units off before the first
  analysis and after every reset (benches/replica_off.sp, by name; layout/extraction.py names the extracted
  units XQR_1 to XQR_8). The flag only moves Newton's start to zero junction voltages: the unit alone converges
  in four iterations, and the whole reference's operating point at tt in 3.4 s with VREF at 1.20179 V, the
  value that gmin stepping had reached.
- Still open: a clean clone of cda8711 ran .ci/run to SIGNOFF FAIL on the models configuration (45 of 54 rows
  passed, the drawn core's configuration passed). The core alone's flat point, from a parabola through the
  corrected curve, lies at -242 C at fast_hot and 288 C at slow_cold (rows core_flat_point and
  core_flat_vcore), because the branch leaves almost no curvature for a parabola to place; stb at fast_hot and
  vout at fast_hot sample 17 fell back on the transient operating point, because guess_refresh.sp does not
  yet carry the branch's nodes; the planted fault trim_taps_reversed no longer applies to the new body; and the
  run took 10,433 s of CPU against the 9,000 s budget (vout, the start-ups, chop and stb about a quarter dearer,
  the bow bench 331 s). With the branch's nodes in guess_refresh.sp (commit 2e8d7f9) stb at fast_hot solves
  again (72.96 degrees, 88.07 dB in both phases); vout at fast_hot sample 17 still falls back on the transient
  point in its first phase, solved from the 25 C guesses. The branch stays off main until these are met.

Curvature branch block on its own
---------------------------------

Met while building wisref_curv with its block bench (benches/curv_block.sp), each fixed in the block:

- Supply current 3.17 uA at tt with a 0.5u/100u tail of 0.44 uA: a 0.3u/85u tail gives 0.28 uA.
- I3 at VBG = 0 rose to 15 to 36 nA once the NMOS loads were made long for noise, because the pair (bulk on
  TAIL) left saturation with TAIL at 0.66 V. With the pair's bulk on VDD, TAIL rises by about 0.5 V.
- The local loop had 30 degrees at 78 kHz and rang for over 20 us with three poles near 200 kHz. Shorter loads
  and push devices, a 20u/4u pair, a 0.5 um R_VI and 0.28 uA of tail gave 65 to 72 degrees. When R_VI grew
  to 2.85 Mohm for the 1:4 output mirror, the step margin fell to 8 degrees; a 2.2 Mohm RS1 (M1's
  transconductance times R_VI back near 1.3) and a 4 pF compensation cap give 61 to 68 degrees.
- I3 at VBG = 0 was 5.5 nA at fast_hot, P4 falling into triode as G rose: P4 is 20 % wider than P3, which rails
  G there. With the 1:4 mirror it is 5.96 nA at fast_hot, above the 5 nA aimed at, and still open.
- The x32 return was 32.7 at fast_hot from the outputs' GIDL and drain junction leakage at 2.7 V: 0.3u/20u units
  give 32.24, and 31 units now give 31.1 to 31.2 against Q2's own 31.1. Over 20 mismatch samples the gain
  spreads by 2.9 % one sigma (30.1 to 34.0), about 0.06 mV at 125 C; larger units were not tried.
- A 1:4 output device given as m=4 left ngspice with a singular internal gate node: it is one device of eight
  fingers. The rising and falling temperature sweeps of the block differed by 0.12 % on the nanoampere returns at
  reltol 1e-4; the sweeps run at 1e-6.

Start-up cell's XQ2 beyond its VCE rating
-----------------------------------------

- Seen: XQ2 of the start-up cell's PTAT pair ran at a VCE of 1.75 V at slow_cold (2.7 V) and up to 2.73 V with
  ff at -40 C and 3.6 V, against the npn13G2 card's vce_max of 1.6 V, in every operating point and in the chopped
  start-up. The rows ``npn_vce_supply``, ``npn_vce_temperature`` and ``npn_vce_startup`` read 2.685 V at tt (line
  bench, 3.6 V) and 2.728 V at fast_hot (tempco bench, -40 C) at commit 5946b0a.
- Cause: XQ2's collector sat on PGATE, one PMOS diode below VDD, so its VCE followed the supply, and its base
  sits on the cell's BASE node, a high impedance, so its open-base breakdown is what limits it. No bench read a
  device's terminal voltages. In the simulations the overstress showed only as extra current: at fast_hot the
  cell carried 294 nA against 225 nA once mended, and the start-up circuit 0.734 uA against 0.560 uA (scratch runs
  of ``start_off``'s deck with the old and the new cell).
- First fix, failed: an NMOS cascode XMC on XQ2's collector, its gate at TOPC, one matched VGS (XMCD) above TOP in
  the XQ1 branch. The held-clock start-up at slow_cold never released RUN and ended with VREF at 1.75 V: with the
  cell off, XMC's gate floated and leaked down to 0.34 V, so the kick into BASE no longer reached PGATE through XQ2.
- Fix: XMB, a minimum sg13_hv PMOS switch gated by KICK, joins XQ2's collector to PGATE until the cell runs, as
  before the cascode; once KICK is at VDD it is 0.8 V above its source and off. XQ2's collector now sits near
  TOP, 0.83 to 0.92 V, at every supply.
- Runs at commit 24d1ec9 (tt, slow_cold, fast_hot): largest npn13G2 VCE 0.834, 0.884 and 0.831 V over the supply
  sweeps, 0.879, 0.880 and 0.879 V over the temperature sweeps, 0.863, 1.000 and 0.757 V in the chopped start-up
  (at slow_cold during the kick, with VDD near 2.2 V); 0.910 and 0.781 V through the supply steps at slow_cold and
  fast_hot (a scratch copy of ``supply_step`` that writes the same nodes). Start-up 196.9, 233.5 and 165.4 us
  chopping, 197.0, 235.7 and 165.3 us with the clock held, 236.4 us the worst of 20 samples at slow_cold; the
  start-up circuit draws 0.379, 0.266 and 0.560 uA after release. The operating point from VBG = 0, the supply
  steps, the phase margins, ``vout`` with its mismatch samples and the model at tt print the same figures as
  before.
- Then, in the clean-clone ``.ci/run`` of d0f2eb0, the chopped transient of mismatch sample 8 at tt stopped 26 ns
  after the clock edge at 10 us with 'timestep too small' at a core bipolar, where nothing in the circuit moved
  fast. It is numerical: the same run went through with the cell as it was, without XMB, with XMB's gate on VDD
  instead of KICK it stopped again, and with 1 fF added on KICK it went through. The chop bench now runs its
  transient at abstol 1e-12 A instead of 1e-11; sample 8 then takes 1976 time points, as the others do, and
  over the 20 samples at tt and the three corners every figure agrees with the earlier run to within 0.1 uV
  (``chop`` at every corner and over the 20 samples, commit bcd7db5).
