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
  chopped shift at tt stayed at 0.16 mV. The row stays open at 77.4 dB. The next attempt is to give the pair
  more drain headroom without losing matching area.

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
