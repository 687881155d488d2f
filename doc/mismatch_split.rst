Mismatch split of VOUT
======================

The 20 fixed-seed mismatch samples of the ``vout`` bench at tt were run five times: once as they are, and once
for each device group with the kit's mismatch switch (``mm_ok=0``) set on every device outside that group. The
phase columns are the frozen-phase operating points, and the average is the figure of the ``vout_sigma`` row. The
average of the two phases stands in for the chopped output, which the ``ripple_mismatch`` and ``function`` runs
confirm sample by sample.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Phase 1 (mV)
     - Phase 2 (mV)
     - Average (mV)
     - Plan's budget (mV)
   * - all
     - 4.06
     - 4.80
     - 3.45
     - 3.0
   * - bipolars of the core
     - 3.01
     - 3.01
     - 3.01
     - 2.8
   * - resistors of the core
     - 1.13
     - 1.13
     - 1.13
     - 0.8
   * - amplifier
     - 2.76
     - 2.76
     - 0.01
     - 0.4
   * - the rest (trim tree, phase generator, start-up circuit, filter)
     - 0.00
     - 0.00
     - 0.00
     -

The groups add in squares to 3.22 mV against 3.45 mV for all together. The amplifier's offset is 2.76 mV in
each frozen phase and leaves 0.01 mV in their average, so chopping removes it as planned. The bipolars carry most
of the spread, a little over the plan's 2.8 mV because the refitted core (R5 of 24 units) scales VCORE by 1.167
instead of 1.15.

We did not reduce the bipolar term. It falls only with the number of instances (N1 = 48 would give about 2.5 mV)
and every added unit costs simulation time in every bench and area in the drawn array, while the row
(``vout_sigma``, at most 5 mV) holds with 1.5 mV to spare. The resistor term would fall with wider rppd units,
which the loop's phase margin rules out (case 2 of the design review).

Run: ``make mismatch-split`` (``benches/mismatch_split.py``) on the schematic netlists of commit f1a3d44, whose
amplifier is still that of the first cut, 2026-12-25, 46 s of wall time on 8 cores.
