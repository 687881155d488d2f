Design review of the plan
=========================

The plan was read by reviewers who had only the specification and the plan, and who hunted one kind of
failure each: ordinary operation, limits and mode changes, and the budgets. They worked from the kit's model
cards and by hand. A second reading of the plan added two more cases. Each fault below holds for the plan
as it was, and the right-hand column names the row or run of ``signoff/wisref.toml`` that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With the npn13G2 card the flattest core output is near 1.043 V (R2B/R3 about 4.1). No ratio that puts
       the core itself in 1.14 to 1.26 V meets 60 ppm/C.
     - high
     - The core runs at its flat point from VCORE, and R4/R5 from VBG scales it up. R2B/R3 is fitted together
       with the PTAT part of R4 times the core current.
     - ``core_flat_point`` and ``core_flat_vcore`` (bench ``core_tc``), then ``vout`` and ``tempco`` at every corner.
   * - 2
     - A 4 um wide R2B carries 2 pF to the substrate, which puts a pole near the crossover in the VB path
       only (30 to 49 degrees of margin).
     - high
     - Every core resistor is built from 1 um wide rppd units (about 2 fF each).
     - ``phase_margin_1`` and ``phase_margin_2`` at every corner.
   * - 3
     - At fast_hot the core takes most of a 20 uA stage-2 source, so the stage-2 NMOS is starved.
     - high
     - Stage-2 source raised (now 40 uA, see case 11).
     - ``phase_margin_*`` at fast_hot, ``supply_current`` at tt.
   * - 4
     - A chopped start-up leaves the zero state without help, so it hides a dead start-up circuit. With CLK
       held, an adverse offset can hold VBG low.
     - high
     - The start-up circuit is proven with CLK held low and high, and from an operating point at VBG = 0.
     - ``startup_clock_held`` at every corner, ``startup_clock_held_mismatch`` (20 samples at slow_cold),
       ``op_from_zero``, ``start_current_released``.
   * - 5
     - The filter time constant includes the 10 pF load, so the planned section was too slow for 300 us.
     - medium
     - R_F 500 kohm and C_F 29.4 pF give 20 us with the load. No second section.
     - ``startup`` at every corner.
   * - 6
     - A chopped transient from power-up needs 8.5 time constants before its periods are steady, and judged
       early it reads false ripple and error.
     - medium
     - The chop bench starts from the frozen-phase average (.ic) and judges only periods whose means agree
       within 0.05 mV.
     - ``tests/test_measure.py`` on a known triangle with a decaying tail. The time of each bench is in the
       README's results section.
   * - 7
     - A leak of 10 nA from the start-up circuit into VB or the first-stage output is not chopped and costs
       up to 5 mV.
     - medium
     - The start-up circuit senses VBG with MOS gates only, and acts through the amplifier's own stage-2
       switch (case 10). It injects no current into any node.
     - ``start_leak_vbg`` and ``start_current_released`` at every corner.
   * - 8
     - Finite gain is not chopped (74 dB gives 3 mV at 125 C), and the Q2 substrate leakage lifts VOUT by
       about 2 mV at 125 C.
     - medium
     - At least 80 dB in each phase. The model takes gain and leakage from block runs. The first cut reaches
       82.9 dB at tt and 77.4 dB at fast_hot, so the gain rows stay open.
     - ``amp_gain_1`` and ``amp_gain_2`` at every corner. The ``model`` row at tt, whose block runs take
       the amplifier's error in each phase and the Q2 leakage over -40 to 125 C.
   * - 9
     - ``ready`` of the control logic can rise before VDD has settled when reset is released early.
     - medium
     - Reset stays asserted until VDD is above 2.7 V, and ``ready`` counts from its release.
     - ``logic_bench`` (the self-checking testbench checks that ``ready`` rises exactly 2048 clocks after
       reset release and never earlier, through resets during the count) and ``logic_reset``.
   * - 10
     - With CLK held, VBG near 0 and an adverse offset of 1.5 mV, the stage-2 NMOS sinks its whole load, so a
       1 uA kick into VBG never starts the loop. A kick released at 0.6 V still fails at -40 C.
     - high
     - The start-up circuit holds RUN low below about 0.9 V. RUN opens an NMOS switch in series with the
       stage-2 NMOS source, so the stage-2 PMOS load pulls VBG up until the core gives a large, correct
       input (VA - VB is about +38 mV at VBG = 0.9 V).
     - ``startup_clock_held`` at every corner and ``startup_clock_held_mismatch`` at slow_cold.
   * - 11
     - A 2 uA divider cannot scale the core to 1.20 V, since R4 carries the core current too. The right
       divider current (about 10 uA) leaves the stage-2 NMOS too little at fast_hot with a 30 uA source.
     - high
     - R5 carries about 10 uA (VCORE about 0.94 V), and the stage-2 source is 40 uA.
     - ``core_flat_vcore``, ``phase_margin_*`` at fast_hot, ``supply_current``.

Review of the first cut
=======================

The landed first cut was read with the specification, its netlists, benches and the figures of a full run, and
the cases below were then worked through runs here. Each row names the fix and the row, run or configuration that
covers it. Design failures met on the way are in ``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - The start-up benches took the run's own last period as the final value and judged only the time. A
       power-up that hangs with RUN low (VBG lifted to about 2.2 V) or settles in the zero state with CLK held
       reaches its own 1 % band and passed.
     - high
     - Each start-up run writes VDD, VREF and RUN, and rows hold the mean VREF of the last chop period within
       1.14 to 1.26 V and RUN above 0.9 of the supply there, at every corner and in every held-clock sample.
     - ``startup_final``, ``startup_final_run``, ``startup_clock_held_final_low``, ``_final_high``,
       ``_final_run`` and their ``_mismatch_`` rows (20 samples at slow_cold); ``tests/test_measure.py`` on a
       trace that settles cleanly to 2.2 V.
   * - 13
     - XCD (cap_cmim from DECIDE to VDD) stayed connected after release. A 10 ns step of VDD from 2.7 to
       3.6 V while chopping pulled RUN to 0 V and moved VREF by 20.6 mV at tt.
     - medium
     - XCD reaches DECIDE only while RUN is held low and is shorted to VDD after release. ARMED rises on a
       starved current, so RUN falls only after VBG has stayed low for 1.5 to 2.5 us, longer than a step glitch
       or the dip after a release. The threshold switch to BASE is gated by RUN alone.
     - ``supply_step_run``, ``supply_step_vref`` and ``supply_step_final`` at every corner (bench
       ``supply_step``: up and back with 10 ns, 100 ns and 1 us edges, chopping).
   * - 14
     - The amplifier's DC gain was 77.4 dB at fast_hot and 73.9 dB at ss_hot, against 80 dB. The finite gain
       is not chopped.
     - medium
     - The fifth attempt: a cascoded chopped mirror whose cascode gate is a long diode, 87.4 dB at fast_hot and
       83.6 dB at ss_hot. Attempts 3 and 4 were lost to guesses that held only at tt, which left gmin stepping
       to decide the state (see case 30). The finite-gain error, 1.2 V/(A beta), is under 1 mV at every corner.
     - ``amp_gain_1``, ``amp_gain_2`` and ``amp_gain_error`` at every corner, ``startup_clock_held`` and
       ``supply_step_*``, ``stb`` at the crossings (``doc/crossings.rst``).
   * - 15
     - The core's flat point lay at 146 C at slow_cold, -17 C at fast_hot and -109 C and 208 C at the passive
       crossings, 40 ppm/C at the worst of them.
     - medium
     - R5 of 24 units and 0.52 um tap segments tilt every corner by about 5 uV/K. The flat point lies at
       17 C, 121 C and -36 C at the corners, and the worst crossing falls to 35.9 ppm/C.
     - ``core_flat_point`` at every corner, ``core_tempco`` of ``signoff/wisref_core.toml`` on the extracted
       core, ``core_tc`` at the crossings.
   * - 16
     - The mismatch spread (3.45 mV in the average, 4.1 and 4.8 mV in the frozen phases) was over the plan's
       3.0 mV budget, with no split by group to show which term.
     - low
     - The split (``make mismatch-split``) gives 3.0 mV from the bipolars, 1.1 mV from the core resistors and
       0.01 mV from the chopped amplifier. More bipolar units were not taken, see ``doc/mismatch_split.rst``.
     - ``vout_sigma`` (20 samples at tt).
   * - 17
     - The loop-gain and start-up-current benches each kept a copy of the top's instance list, so a change to
       the top did not reach them.
     - medium
     - One body, ``wisref_body``, holds every instance, with the loop break (VBGA) and the start-up circuit's
       supply and sense (VDDS, VBGS) as ports. The top ``wisref`` joins them, ``wisref_open`` brings them out.
     - ``stb`` and ``start_off`` instantiate ``wisref_open``.
   * - 18
     - The supply current follows VDD and the rppd corner (32, 48 and 61 uA at slow_cold, tt and fast_hot),
       because the bias is taken from VDD through an rppd resistor. The row is at tt only.
     - low
     - No change. A supply-independent bias would need its own start-up state. The current is printed at every
       corner in the README.
     - ``chop.idd_ua`` at every corner, ``supply_current`` at tt.
   * - 19
     - The core held the trim tree's MOS switches, so the drawn core could not be the bipolar array and
       resistor network alone, and its LVS would have needed MOS devices.
     - medium
     - The tree and its inverters moved to a block of their own, ``wisref_trim``, which stays schematic. The
       core's ports are VBG, VA, tap0 to tap15 and VSS.
     - ``tests/test_sizing.py`` (the core holds only npn13G2 and rppd), LVS of ``signoff/wisref_core.toml``.
   * - 20
     - A return from a hold mode to chopping in the middle of a divider count gives one short chop phase, whose
       offset is then not cancelled over that period.
     - low
     - The divider is cleared in both hold modes, so chopping resumes with a full phase 1.
     - ``logic_bench`` (mode changes in both directions and mid-period, every output on every cycle).
   * - 21
     - ``ready`` is said to rise exactly 64 chop periods after reset release, which has no clean meaning when
       ``reset_n`` is released asynchronously to ``clk``.
     - low
     - ``reset_n`` asserts asynchronously and must be released synchronously to ``clk`` by the host's own
       reset synchroniser, as the datasheet states. The flow constrains it as a synchronous input.
     - ``flow_setup_slack`` and ``flow_hold_slack`` at the slow and fast corners, ``logic_bench``.

Review of the landed specification
==================================

The landed specification was run on a clean clone by a machine that did not build it, and its benches, block
runs, documents and the README's commands were read against that run. The cases below are the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 22
     - ``.ci/run`` on another machine failed the bench ``model`` at tt with a singular matrix in the amplifier
       block run, so the row ``model`` and the fault ``trim_taps_reversed`` went unjudged. The block decks drove
       CLK without the clock driver's inversion, so phase 1 was phase 2 and the guesses fought the phase latches.
     - high
     - The block decks drive CLK through ``benches/clock.sp`` and take the amplifier's and phase generator's
       guesses from ``benches/nodeset.sp``. The amplifier run keeps its tight tolerances, with the reason in
       ``doc/design_failures.rst``, and solves without stepping at every corner and crossing.
     - ``model`` at every corner; ``tests/test_model.py`` (the decks' clock and guesses).
   * - 23
     - A point that ngspice reached only by its transient fallback was read as a DC point: the model's amplifier
       run, and ``op_zero`` at ff_cold (VREF 0.557 V).
     - high
     - Every bench that reads ``op``, ``dc``, ``ac`` or ``noise`` runs a post that fails on the fallback's log
       line, and so does every block run of the model. ``op_zero`` starts the loop at zero at 25 C and follows it
       over temperature, and ``chop`` and ``supply_step`` start their transient from guesses set to the frozen
       point just solved, so that ff_cold solves.
     - ``tests/test_measure.py`` and ``tests/test_model.py`` (a log that fell back and one that did not); every
       row of ``signoff/wisref.toml``; the crossings in ``doc/crossings.rst``.
   * - 24
     - No record showed how far a DC figure moves with the solver's settings, so a figure that hangs on the
       solver's path would pass on one machine only.
     - medium
     - ``make solver-check`` reruns vout, tempco, line, stb, op_zero and core_tc at the three corners with
       reltol=1e-5 and other gmin and source step counts.
     - ``doc/solver_check.rst`` (outside CI).
   * - 25
     - ``start_off`` printed RUN but no row held it, so a start-up circuit that never releases passed its rows
       at about 0.41 uA.
     - low
     - A row holds RUN over VDD at 0.9 or more.
     - ``start_released_run`` at every corner.
   * - 26
     - ``ready`` counts clocks after reset only, so a dip of VDD without a reset leaves it high while VREF
       starts up again.
     - medium
     - reset_n must be asserted whenever VDD is below 2.7 V, brown-outs included. The README's and the
       datasheet's pin tables and the RTL port say so.
     - Documents only; ``logic_bench`` holds ready to its count from reset release.
   * - 27
     - The pin tables said "no DC load" for VREF without its output resistance of about half a megohm.
     - medium
     - The datasheet gives the output resistance and the drop per nA of DC load at each corner, from the
       model's filter block run, and says that a DC or sampled load needs a buffer.
     - ``model`` prints ``vref_output_kohm`` and ``vref_error_mv_per_na`` at every corner.
   * - 28
     - The datasheet's first line named the build machine's paths, and its duty-cycle sentence gave the
       numerical residue of a symmetric amplifier beside the one-sigma figure.
     - low
     - The generator names the run and configuration only, and gives the one-sigma figure.
     - ``tests/test_datasheet.py``.
   * - 29
     - The README's main command failed on a fresh clone, because the extraction that every bench simulates
       is made by ``make layout`` only.
     - medium
     - ``make main`` builds the tables, the drawn core and its extraction, and runs the chopped bench at tt. The
       README names it.
     - ``make main`` and ``make test`` on a fresh clone.
   * - 30
     - The start-up circuit has a metastable DC point with VBG held and RUN near 1.1 V. Gmin stepping from guesses
       fixed at tt ends there at some corners and in some mismatch samples, and no row read RUN, so a vout sample
       at fast_hot passed from that point.
     - high
     - The guesses follow the corner's temperature and supply and cover the core. Every DC bench prints RUN
       at each point, and a vout phase that ends on the metastable point is solved again from the other
       phase's point.
     - ``dc_run_released``, ``dc_run_released_mismatch`` (60 samples), ``sweep_run_released``,
       ``line_run_released``, ``op_zero_run_released``, ``start_released_run``; ``tests/test_measure.py``.
   * - 31
     - ``.ci/run`` on a clean clone on another machine at the fifth attempt's amplifier: ``chop`` at slow_cold
       had not finished after 30 minutes, ``startup`` at fast_hot stopped with 'timestep too small', and the
       planted fault ``zero_resistor_to_ground`` no longer applied to the amplifier's file.
     - high
     - ``chop`` and ``supply_step`` solve their frozen phases at 25 C and follow them to the corner's
       temperature, as ``vout`` does, in one shared script (``benches/phase_points.sp``); the start-up transient
       takes at most 50 ns a step; the fault's patch follows the amplifier. ``stb`` starts from the phases'
       solved points and ``line`` runs a nested sweep from 25 C, so that both solve at ff_cold; the model's
       amplifier run reaches its step point by a sweep from 25 C for the same reason.
     - ``chop``, ``supply_step``, ``startup``, ``stb`` and ``line`` at every corner, ``ripple_mismatch`` (20
       samples), the fault ``zero_resistor_to_ground``, ``make crossings`` (which runs ``model`` too); records in
       ``doc/design_failures.rst``.

Review of the release
=====================

The released design was read by one reviewer with the specification, the plan, the netlists, the benches and the
records, and each finding was then run here on the landed design. The numbers below are the review's own
(findings 17 to 23, and 26 and 27 of the review of the plan's later sections that followed it), so they do not
continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 17
     - ``.ci/run`` on a clean clone of c4b2026 took 15,206 s of CPU, about 127 minutes on a 2-core machine
       against CI's 120. The held-clock start-ups, the chopped runs, the chopped start-up and ``vout`` took 80 %.
     - high
     - Cheaper benches with every row, sample, corner, fault and gate kept: chopped runs of 25 us read from
       VBG's period means, start-ups that end five chop periods after settling, held start-ups at 100 ns steps
       after a finely stepped ramp, and the chopped transients at ngspice's own charge tolerance. Each route and
       its figures are in ``doc/design_failures.rst``.
     - CPU of the clean-clone ``.ci/run`` and each bench's share, in the README's ledger.
   * - 18
     - Unloaded, which the pins allow, the filter's time constant falls by a quarter and a supply step at
       slow_cold moves VREF by 3.43 mV against the 3 mV row.
     - high
     - C_F of 73.5 pF, so it dominates the 0 to 10 pF range. ``supply_step`` runs with VREF unloaded.
     - ``supply_step_vref``, ``supply_step_run`` and ``supply_step_final`` at every corner, unloaded: 1.14, 1.46
       and 0.97 mV at tt, slow_cold and fast_hot.
   * - 19
     - Unloaded, the worst of 20 samples at fast_hot has 2.60 mV of ripple, while the mismatch row runs only at
       tt into 10 pF.
     - medium
     - The same C_F. The worst sample at fast_hot, unloaded, falls to 1.01 mV.
     - ``make ripple-unloaded`` over 20 samples at each corner, run eb82997, recorded in
       ``doc/ripple_unloaded.rst``: worst 0.781, 0.578 and 1.009 mV at tt, slow_cold and fast_hot (sample 6 each);
       slow_cold sample 13 gave no figure (transient fallback at the run's start, on the pending list). The own
       row ``ripple_mismatch_trimmed`` (1.2 mV into 10 pF at tt, 0.69 mV for sample 6).
   * - 20
     - The headline took its deviation over the three sign-off corners only, where the HBT and resistor corners
       move together. bcs resistors with wcs bipolars already read +12.2 mV at 27 C.
     - medium
     - The headline takes the largest deviation over the corners and the nine combinations of the kit's HBT and
       resistor corners with tt MOS, plus three sigma at the wider temperature end, and names the case that sets
       it (bcs resistors with wcs bipolars, 125 C, 3.6 V).
     - ``make process-combinations``, recorded in ``doc/process_combinations.rst``; the README and the datasheet.
   * - 21
     - The start-up circuit has a half-released DC point at fast_hot (RUN 1.44 V, ARMED 1.67 V, DECIDE 0.40 V,
       95.6 uA, VBG 1.2071 V), argued to be a second stable state that no bench reaches.
     - checked, not a fault
     - Forced there by node guesses, the point solves by plain Newton and holds for 100 us undisturbed, because
       ngspice's transient has no noise. A current of 0.2 nA for 1 us into ARMED in either direction takes it to
       the released state (RUN 3.6 V, 0.734 uA), with RUN past 0.9 of VDD 0.93 us and 37 ns after the kick
       starts, so it is a saddle. A second half-released solution (RUN 1.106 V, HOLD 3.18 V) is the metastable
       point that the DC benches already guard against; both come from the moment when ARMED and HOLD are both
       part way and both drag pairs conduct.
     - ``make saddle`` (``benches/saddle.sp``, ``crossings/saddle.toml``) at fast_hot, run eb82997 on
       2026-12-26 (the same figures as at c4b2026). Not renewed since the start-up cell's cascode: a forced
       sweep of ARMED still finds the point (ARMED 1.6741 V, RUN 1.444 V), but the run now ends released, and
       the released circuit draws 0.560 uA (pending ``saddle_record``).
   * - 22
     - The chopped-run figure against the DC average was read 30 to 60 us after an .ic at the DC average, inside
       the filter's settling, and gave about 0.88 of the true shift.
     - low
     - The chopped mean comes from VBG's period means, where VREF is heading, since VREF has no DC load.
     - ``tests/test_measure.py`` (a filtered square of known shift read after half its settling);
       ``chopped_confirms_dc`` at every corner.
   * - 23
     - Four mechanical repeats: the guess refresh written out four times, stb's two copied phase blocks, a
       hand-set reltol in ``chop.sp`` and ``supply_step.sp`` that a second solver set never reached, and the
       model's own copy of the temperature steps.
     - low
     - ``guess_refresh.sp`` takes the plot's last point itself; ``stb.sp`` loops over the phases;
       ``tran_solver.sp`` sets the transients back to the configuration's reltol; the model's amplifier run
       includes ``temp_steps.sp``.
     - ``chop`` at tt with ``-D solver="reltol=1e-5 itl1=500 itl2=500"`` logs 'transient reltol 1E-05';
       ``stb`` at fast_hot gives the release's figures (70.06 degrees, 87.36 dB); ``model`` at tt and slow_cold
       gives 0.179 and 0.150 mV as before; ``tests/test_model.py``.
   * - 26
     - The CPU budget of 7,200 s could not be reached with the cuts named then (about 9,000 s), and the
       curvature, trim and wake benches and eight more extractions are still to come.
     - high
     - Budgets of 8,500 s now, 9,000 s with the curvature branch and 11,000 s as a ceiling, with each bench's
       measured cost kept as a ledger.
     - The README's CPU ledger of the clean-clone ``.ci/run``.
   * - 27
     - A larger C_F blinds the chop bench: with VREF started at the DC average, a true chopped-mean shift reads
       as about half, and the periods of a 60 us window may never agree, so the row fails falsely.
     - medium
     - The chopped mean and its difference from the DC average come from VBG's period means, which settle in
       microseconds, and the ripple from VREF with its remaining drift removed.
     - ``tests/test_measure.py`` (the ripple of a drifting filter is its steady swing, in both signs of the
       drift); ``chopped_confirms_dc`` and ``ripple`` at every corner with C_F of 73.5 pF.

Review of the curvature correction
==================================

Findings 12 and 15 of the review of the curvature correction and the trim search were taken up with the branch
itself. What was run for each is below; finding 12's bow row is not met on main, for the reason in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - The bow is a concave VT ln(T/T0) droop plus a hot-end rise from Q2's collector-substrate leakage, and a
       correction sized for the droop alone raises it.
     - high
     - The split is measured first: c = -1.65 to -1.68 over -40 to 90 C, a rise of 1.72 to 2.17 mV at 125 C,
       2.16 to 2.63 mV of it from Q2's 22.6 nA. The leakage is returned by a replica mirrored into VC and Q3,
       and the branch is wisref_curv with Q3 of 32 ten-emitter instances at Q2's density and R6 from VC.
       With both in the reference the bow falls to 0.49 to 0.52 mV from 2.05 to 2.10 mV with R6 opened. The
       replica's units carry no forward current, and ngspice then needs gmin stepping for every operating point
       (vout 79.5 s against 5.6 s a run), so the branch is not on main.
     - ``make bow-split`` (``doc/bow_split.rst``, run 59ab116); ``curv_block`` rows at every corner (run
       e6ac0cc); the bench ``bow`` at three corners on commit 9c2df31 of the branch ``curvature-integration``;
       ``tests/test_bow_split.py``, ``tests/test_curv_block.py``.
   * - 15
     - Injected through the trim chain the branch needs R6 near 236 kohm, too much noise and gain on Q3's
       mismatch.
     - high
     - R6 enters at VC (104 kohm to VBG), never through the trim tree. With 32 units of one emitter at Q2's
       density, Q3's own resistance VT/I3 (150 kohm) dominates R6 and bends the correction the wrong way; a node
       in R3 that lets Q3 run denser has 300 kohm to VBG and a gain of 3 on R6's noise (98 nV/rtHz). Ten-emitter
       instances keep 32 instances, so Q3's mismatch stays that of 32 draws, while I3 = 1.7 uA lowers VT/I3 to
       15 kohm.
     - The model's equations with the tt block runs (``doc/design_failures.rst``, Curvature branch);
       ``curv_block`` (I3 noise 0.55 pA/rtHz at 1 kHz, x3 -0.061). The noise bench's R6 and Q3 parts and
       ``make mismatch-split`` with the branch as a group wait for the branch on main.

Review of the device ratings
============================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 28
     - The start-up cell's XQ2 ran at 1.75 to 2.73 V VCE, over the npn13G2's 1.6 V.
     - high
     - An NMOS cascode holds its collector near TOP; a KICK-gated switch keeps the start.
     - ``npn_vce_supply``, ``npn_vce_temperature``, ``npn_vce_startup``: 1.000 V at most.

Review of the noise estimate
============================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 29
     - The floor, a two-point W + F/f fit at VREF, took the filter's roll-off for flicker: 9 to 15 % low.
     - medium
     - VREF less VBG's flicker through the filter; stretch row missed at fast_hot.
     - ``tests/test_measure.py``; ``noise``, three corners.
