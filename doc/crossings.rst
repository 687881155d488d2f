Crossings
=========

The corners of the sign-off move process, passives, supply and temperature together. The crossings below are
the cases that those corners leave out. We ran the shortest benches of every block once at each of them with
``make crossings`` (``crossings/wisref.toml``, which adds four corners to ``signoff/wisref.toml``), on the extracted
core and the schematics of the other blocks, on 2026-12-26: ``core_tc``, ``vout``, ``tempco``, ``op_zero``,
``start_off``, ``chop``, ``startup_hold`` and ``supply_step`` at commit 37f785b (about 50 minutes of wall time beside
other runs), ``line`` and ``stb`` again at commit ff8a4b3, after their operating points at ff_cold were mended
(in the first run ``stb`` refused its fallback point there and ``line`` failed; see the design failures), and the
model bench at commit 44bd19e, after its amplifier run was mended the same way. The decks of the first eight did
not change between these commits. Every figure of these runs is below, misses too.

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
     - 123.8
     - -39.2
     - -138.3
     - 190.1
     - -40 to 125: missed at both passive crossings
   * - ``core_tc`` box figure of the core alone (ppm/C)
     - 21.5
     - 15.5
     - 29.3
     - 35.8
     - at most 60: met
   * - ``vout`` (V)
     - 1.2221
     - 1.2095
     - 1.2038
     - 1.2259
     - 1.14 to 1.26: met
   * - ``tempco`` (ppm/C)
     - 20.7
     - 15.9
     - 29.6
     - 35.2
     - at most 60: met
   * - ``line`` (mV/V)
     - 0.0718
     - 0.0140
     - 0.0326
     - 0.0353
     - at most 3: met
   * - ``stb`` amplifier gain, each phase (dB)
     - 83.6
     - 96.4
     - 94.8
     - 94.2
     - at least 80: met
   * - ``stb`` finite-gain error at VOUT (mV)
     - 0.580
     - 0.134
     - 0.160
     - 0.173
     - at most 1: met
   * - ``stb`` phase margin, each phase (deg)
     - 78.0
     - 68.2
     - 72.5
     - 68.5
     - at least 55: met
   * - ``op_zero`` VREF from VBG = 0 (V)
     - 1.2221
     - 1.2095
     - 1.2038
     - 1.2259
     - 1.14 to 1.26: met
   * - ``start_off`` start-up current (uA)
     - 0.472
     - 0.329
     - 0.373
     - 0.451
     - at most 1: met
   * - ``start_off`` RUN over VDD
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - at least 0.9: met
   * - ``chop`` mean VREF (V)
     - 1.2212
     - 1.2092
     - 1.2036
     - 1.2256
     - 1.14 to 1.26: met
   * - ``chop`` ripple (mV)
     - 0.200
     - 0.207
     - 0.261
     - 0.216
     - at most 3: met
   * - ``chop`` chopped mean against the DC average (mV)
     - 0.867
     - 0.341
     - 0.204
     - 0.259
     - at most 2: met
   * - ``chop`` supply current (uA)
     - 34.7
     - 42.1
     - 45.2
     - 54.4
     - printed
   * - ``startup_hold`` settling, CLK held low and high (us)
     - 115.0
     - 80.2
     - 111.9
     - 80.1
     - at most 300: met
   * - ``startup_hold`` final VREF, both phases (V)
     - 1.2221
     - 1.2095
     - 1.2038
     - 1.2259
     - 1.14 to 1.26, RUN high: met
   * - ``supply_step`` largest VREF move (mV)
     - 2.10
     - 2.10
     - 2.07
     - 2.08
     - at most 3: met
   * - ``supply_step`` lowest RUN over the supply
     - 0.984
     - 0.991
     - 0.989
     - 0.989
     - at least 0.9: met
   * - ``model`` against the transistors, -40 to 125 C (mV)
     - 0.150
     - 0.150
     - 0.208
     - 0.149
     - at most 1.5: met
   * - ``supply_step`` final VREF (V)
     - 1.2214
     - 1.2095
     - 1.2036
     - 1.2257
     - 1.14 to 1.26: met

Every operating point of these runs was solved: each post fails on a log that shows ngspice's transient
fallback, and none did.

Misses
------

- Flat point of the core alone at the passive crossings. The passive and bipolar corners tilt the core almost
  uniformly, and R5 and the tap length were chosen to hold the flat point inside the range at the three sign-off
  corners while lowering the worst of these crossings (see the design failures). The whole reference stays at
  29.6 and 35.2 ppm/C there, against 60. Listed in ``signoff/pending``.

Other figures worth a note: the chopped mean at ss_hot lies 0.87 mV from the DC average (the row allows 2 mV; at
the three corners it is 0.24 to 0.33 mV), the largest of these runs. ss_hot also has the lowest crossover
(177 kHz) and the shortest settled stretch at the end of the 60 us run (5 periods); the cause was not run down.
