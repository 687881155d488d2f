Crossings
=========

The corners of the sign-off move process, passives, supply and temperature together. The crossings below are
the cases that those corners leave out. We ran the shortest benches of every block once at each of them with
``make crossings`` (``crossings/wisref.toml``, which adds four corners to ``signoff/wisref.toml``), on the extracted
core and the schematics of the other blocks, at commit d043cb8 on 2026-12-25 (about 21 minutes of wall time,
four runs at a time). Every figure of that run is below, misses too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives and bipolars
     - Supply
     - Temperature
   * - ss_hot
     - ss
     - wcs, wcs
     - 2.7 V
     - 125 C
   * - ff_cold
     - ff
     - bcs, bcs
     - 2.7 V
     - -40 C
   * - tt_wcs_passives
     - tt
     - wcs, bcs
     - 3.3 V
     - 27 C
   * - tt_bcs_passives
     - tt
     - bcs, wcs
     - 3.3 V
     - 27 C

Figures
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot
     - ff_cold
     - tt_wcs_passives
     - tt_bcs_passives
     - Row
   * - ``core_tc`` flat point (C)
     - 120.7
     - -36.2
     - -130.4
     - 185.7
     - -40 to 125: missed at both passive crossings
   * - ``core_tc`` box figure of the core alone (ppm/C)
     - 21.5
     - 15.5
     - 29.2
     - 35.9
     - at most 60: met
   * - ``vout`` (V)
     - 1.2221
     - 1.2096
     - 1.2040
     - 1.2260
     - 1.14 to 1.26: met
   * - ``tempco`` (ppm/C)
     - 20.5
     - 16.2
     - 29.3
     - 35.4
     - at most 60: met
   * - ``line`` (mV/V)
     - 0.281
     - 0.084
     - 0.133
     - 0.146
     - at most 3: met
   * - ``stb`` amplifier gain, each phase (dB)
     - 73.9
     - 82.7
     - 82.9
     - 82.2
     - at least 80: missed at ss_hot
   * - ``stb`` phase margin, each phase (deg)
     - 76.8
     - 66.6
     - 71.7
     - 67.4
     - at least 55: met
   * - ``op_zero`` VREF from VBG = 0 (V)
     - 1.2221
     - 0.5573
     - 1.2040
     - 1.2260
     - 1.14 to 1.26: missed at ff_cold
   * - ``start_off`` start-up current (uA)
     - 0.472
     - 0.329
     - 0.373
     - 0.451
     - at most 1: met
   * - ``chop`` mean VREF (V)
     - 1.2214
     - not settled
     - 1.2038
     - 1.2258
     - 1.14 to 1.26: no figure at ff_cold
   * - ``chop`` ripple (mV)
     - 0.233
     - not settled
     - 0.199
     - 0.184
     - at most 3
   * - ``chop`` chopped mean against the DC average (mV)
     - 0.761
     - not settled
     - 0.159
     - 0.222
     - at most 2
   * - ``chop`` supply current (uA)
     - 33.8
     - not settled
     - 44.1
     - 53.0
     - printed
   * - ``startup_hold`` settling, CLK held low and high (us)
     - 114.9
     - 80.1
     - 111.8
     - 80.1
     - at most 300: met
   * - ``startup_hold`` final VREF, both phases (V)
     - 1.2221
     - 1.2096
     - 1.2040
     - 1.2260
     - 1.14 to 1.26, RUN high: met
   * - ``supply_step`` largest VREF move (mV)
     - 2.25
     - 2.32
     - 2.24
     - 2.28
     - at most 3: met
   * - ``supply_step`` lowest RUN over the supply
     - 0.984
     - 0.991
     - 0.989
     - 0.989
     - at least 0.9: met

Misses
------

- Flat point of the core alone at the passive crossings. The passive and bipolar corners tilt the core almost
  uniformly, and R5 and the tap length were chosen to hold the flat point inside the range at the three sign-off
  corners while lowering the worst of these crossings (see the design failures). The whole reference stays at
  29.3 and 35.4 ppm/C there, against 60. Listed in ``signoff/pending``.
- Amplifier gain at ss_hot, 73.9 dB. The amplifier rows are open at the corners too (77.1 dB at fast_hot), and the
  attempts are recorded in the design failures. Listed in ``signoff/pending``.
- ``op_zero`` and ``chop`` at ff_cold. Both are solver cases. At ff, 2.7 V and -40 C ngspice's operating point
  fails gmin and source stepping (also with 200 steps of each) and falls back on its transient operating point,
  which leaves the 20 us filter unsettled. In ``op_zero`` that point has VBG at 1.2098 V and RUN high, so the loop
  itself sits at the working point while VREF reads 0.557 V. The chopped transient starts from the same fallback and
  is still rising at the end of its 60 us. The transient start-up runs at ff_cold, with CLK held low and held
  high, settle to 1.2096 V in 80 us with RUN high, and the supply steps there keep RUN high. Listed in
  ``signoff/pending`` until the benches reach a solved operating point at ff_cold.
