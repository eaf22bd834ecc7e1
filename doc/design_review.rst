Design review
=============

The plan of meridian-trim was reviewed before design by working concrete
cases through it. The table keeps each finding, how the design answers it and
the test or run that covers it. A row whose test is listed in
``signoff/pending`` is not closed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - A compensation capacitor from VOUT into the folding node closes an
       inner loop through cascode, mirror, driver and pass device that rings
       from 0.1 mA up, and at 0 pF.
     - Blocks rows
     - The capacitor goes from VOUT to s1, in series with a switch on the
       s1 side whose on-resistance (about 1.3 kohm) is the nulling
       resistor. The push-pull driver of the
       plan was replaced by a current-mode driver whose gate node is the
       diode of a 1:50 mirror of the pass device, so the gate pole follows
       the output pole. The hand analysis is in the compensation note.
     - ``loop`` bench, rows ``phase_margin``, ``inner_phase_margin`` and
       ``kick_decay`` at ten load points; ``load_step``.
   * - R2
     - A loop broken only at the feedback node reads a rising phase as a
       good margin and hides an unstable inner loop.
     - Blocks rows
     - The loop bench breaks at the feedback node and at the driver input
       (inside the Miller loop), with voltage and current injection, and
       reports a phase that has risen from its low-frequency value as a
       negative margin. It also kicks the closed loop.
     - Planted fault ``miller_wrong_node``: under it the loop bench reads
       -101 and -256 degrees at tt (CI fault run on the commit before the
       fault moved), and its sign-off judge is ``output_peak`` at every
       corner, since at ss_cold the loop bench's operating point ends on
       the oscillation (design failures, "Planted Miller fault at
       ss_cold"); ``tests/test_measure.py`` checks the margin code on loops
       with known answers.
   * - R3
     - The trim step and span contradicted each other.
     - Blocks ``vout_calibrated``
     - Unit of 1/60 of the bias unit (about 3.3 nA at tt), sized for a step
       of at most 0.7 mV at ff_hot and a span of at least 7.7 mV at ss_cold.
       At tt the step is 0.61 mV and the span 9.4 mV (trim bench,
       schematic).
     - ``trim`` bench, rows ``trim_step`` and ``trim_span``.
   * - R4
     - The divider's rhigh mismatch was four to nine times its budget.
     - Blocks ``vout_calibrated``
     - Five units of 4 um by 180 um (720 um2 each) with dummies at both
       ends.
     - ``accuracy`` bench with mismatch samples; ``divider`` bench, row
       ``divider_mismatch`` (200 samples a corner, 3 sigma within +/-3 mV
       at the output).
   * - R5
     - The comparator could not resolve half a step from the rail in one
       period.
     - Costs margin
     - Auto-zero transmission gate on the inverter, closed while az is high
       in the first half of each search period. The Miller capacitor is
       switched out during calibration.
     - ``trim`` bench, row ``trim_decisions``.
   * - R6
     - Turning the pass device on with VOUT at 0 drove VOUT toward VIN.
     - Unbounded overshoot
     - Soft start: the reference seen by the loop drops near VSS when
       calibration ends and rises through an rhigh and cap_cmim filter. The
       s1-side plate of the Miller capacitor is precharged to VIN, so the
       driver starts from off, and the pass gate pull-up is released half a
       clock period ahead of the driver. READY rises five clock periods
       after enable.
     - ``power_up`` bench, row ``output_peak`` (at most 660 mV) at 0 and
       100 pF.
   * - R7
     - The start-up budget was miscounted and the search timing stated two
       ways.
     - Costs margin
     - One clock period a bit, decision and next trial on the same edge.
     - ``tests/test_controller_cosim.py`` checks the cycle count and the
       search; ``power_up`` prints ``t_ready_us``.
   * - R8
     - A calibration that does nothing still passed the rows.
     - False pass
     - The accuracy bench sweeps all 32 codes in the same sample, as
       operating points after its transient, and prints the held code
       against the best one.
     - Row ``code_error`` (at most 1 LSB, tt, 8 samples); planted fault
       ``search_frozen`` fails it.
   * - R9
     - CI time rests on the length of the calibration transients.
     - Minor
     - Decks save only the nodes that their measures use. Faults aim at the
       loop bench and at one tt row.
     - Bench times in the README.
   * - R10
     - The drift bench could not see the drift of a trimmed offset.
     - Minor, stretch row
     - The drift bench trims out a 5 mV offset at 27 C and holds that code
       over temperature.
     - ``drift`` bench, stretch row ``temperature_drift``.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Answer
     - Test or run
   * - 1
     - On a 1 ms ramp with EN tied high the search runs below 0.9 V with the
       tail starved, and the wrong code is held.
     - EN must stay low until VIN has reached 0.9 V on ramps slower than
       10 us; the README's port table says so.
     - ``power_up_slow`` bench, row ``slow_ramp_regulates``.
   * - 2
     - No row showed that the trim range covers the offset spread.
     - The ``offset`` bench runs the untrimmed input offset of ea_core
       against the trim span of the same sample, 200 fixed-seed samples a
       corner. Its 3 sigma of offset over span lies within +/-0.75, so the
       mean plus and minus 4 sigma lie inside the span.
     - ``offset`` bench, row ``offset_coverage``.
   * - 3
     - READY is a clock count, and no row checked VOUT when it rises.
     - ``t_ready_us`` is the later of READY rising and VOUT entering 594 to
       606 mV for good, and the output at READY is a row.
     - ``power_up`` bench, row ``output_at_ready`` at 0 and 5 mA.

Review of the first cut
-----------------------

The first cut was read netlist by netlist and its load-step waveform at tt
was examined. Figures are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - C1
     - The second stage had one active path against a diode-loaded gate,
       not the push-pull stage of the specification.
     - Blocks rows
     - A class-B push path is added beside the pull path and the gate
       diode: an NMOS follower from VIN into the gate, driven by s1. Body
       effect keeps it off at rest (at most 3.5 nA, against 20 nA to
       124 uA in the diode), and driven from the 5 mA state it sources 104
       to 249 uA. The compensation note gives the analysis.
     - ``class_b`` bench, rows ``push_rest_current`` (at most 10 nA) and
       ``push_peak_current`` (at least 100 uA); ``loop`` bench.
   * - C2
     - Undershoot 200 to 231 mV and overshoot 235 to 270 mV against
       150 mV.
     - Blocks rows
     - A class-B transient path drives the Miller plate cm: two detectors
       coupled to VOUT, each behind a dead zone, mirror their excess into
       cm. It is enabled by READY and its detector gates are held at their
       bias until then. A wider transconductor and a 5 pF Miller capacitor
       were tried first and broke the inner loop (design failures).
     - ``load_step`` at every corner; own row ``ramp_excursion`` on the
       accuracy bench (largest excursion during its supply and load ramps,
       at most 150 mV, every corner and sample).
   * - C3
     - Inner margin 29 degrees at ss_cold, 0 pF, 100 uA.
     - Blocks rows
     - The nulling switch was too weak at mid-rail and 0.9 V. It is twice
       as wide, and its PMOS sits in a well tied to cm.
       On the extracted core the ss_cold operating points converge only by
       a transient from the supplies, which the benches now set (design
       failures); the worst inner margins are then 52.5, 58.6 and 49.0
       degrees at tt, ss_cold and ff_hot (loop, extracted).
     - ``loop`` bench, row ``inner_phase_margin`` at every corner; planted
       fault ``miller_wrong_node`` (now in the drawn core), judged by
       ``output_peak`` at every corner.
   * - C4
     - The trim step followed absolute temperature and process (0.43 to
       0.84 mV).
     - Blocks rows
     - The unit current is VREF over an rhigh resistor, forced by a small
       loop whose input is a gate, so the VREF pin carries no current.
       Common-mode sinks take the array's current back out of the folding
       nodes. The step spreads 1.17 over the corners because the bias
       current times rhigh does. With the bias resistor 5% shorter the
       step is 0.604, 0.644 and 0.554 mV at tt, ss_cold and ff_hot (trim,
       extracted): inside the 0.55 to 0.6 mV target at ff_hot, 3.6 uV over it
       at tt and above it at ss_cold, and under the 0.7 mV row at the corner
       crossings' ss with the passives at bcs.
     - ``trim`` bench, rows ``trim_step``, ``trim_span``,
       ``trim_decisions``; ``drift`` bench, stretch row.
   * - C5
     - At ss_cold, 0.9 V and 5 mA the gate sat near 0.15 V and the output
       at READY read 571 mV.
     - Blocks a row
     - The pass device is 480 um by 0.15 um: the gate sits at 0.209 V with
       0.285 V across the device, and it leaks a third of the divider
       current at ff_hot. At ss_cold and 5 mA s1 must sit near 0.2 V, below
       the first stage's range, which then slews the soft start at a
       fraction of its branch current; the soft start is two clock periods
       longer (70 us), and the output at READY reads 595.4 mV there
       (power_up, extracted; attempts in the design failures).
     - ``power_up``, row ``output_at_ready``.
   * - C6
     - 8 samples used most of the accuracy budget at ff_hot.
     - Blocks a row
     - The error was broken down at each corner by the ``error_budget``
       bench (nominal devices, extracted core): the first stage's operating
       point between calibration and regulation gives -0.1 to 1.2 mV at
       1 mA, the reference filter 0.0 to 0.35 mV, and a trim step 2.7 to
       3.1 mV at the output. Line and load give -0.4 to +0.8 mV at tt and
       -1.5 to +0.2 mV at ss_cold, where the operating points now converge
       (design failures). At ff_hot with no load s1 sat above the first
       stage's range and the output read 9 to 11 mV high; a shunt beside
       the driver mirror's input moves s1 about 50 mV down there, and line
       and load now give +0.1 to +4.1 mV at ff_hot. The divider gives
       0.97 mV sigma (``divider`` bench) and pass leakage is a third of the
       divider current. The breakdown and its attempts are in the design
       failures; the accuracy row now holds at every corner (README).
     - ``error_budget`` and ``divider`` benches; ``accuracy`` bench.
   * - KEEP_LEVEL
     - The controller had a parameter that nothing set.
     - Minor
     - Removed; the search clears the bit under trial when cmp is high.
     - ``tests/test_controller_cosim.py``; planted fault
       ``search_frozen``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - S1
     - A class-AB push path would add its transconductance to the Miller
       loop at light load.
     - Blocks rows
     - The push path is class B (C1).
     - ``class_b`` bench, row ``push_rest_current``; ``loop`` and
       ``kick`` at every corner and load point.
   * - S2
     - A push path at the gate does not shrink the s1 swing.
     - Blocks rows
     - The transient path moves the Miller plate by the charge that the
       first stage cannot supply within the edge (C2).
     - ``load_step`` at every corner.
   * - S3
     - A transient path with rest current on s1 loads the first stage.
     - Blocks a row
     - No device of the path carries current at rest on s1 or cm. Its two
       output devices are off behind dead zones, and their leakage
       opposes, at most 1.4 nA net at ff_hot.
     - ``class_b`` bench, row ``transient_path_leakage`` (at most 2 nA);
       ``accuracy`` bench over 0 to 5 mA.
   * - S4
     - A load-adaptive first-stage tail breaks the calibration.
     - Blocks a row
     - Not used. The tail is fixed, and the only added paths act on cm in
       transients.
     - ``accuracy`` bench with mismatch samples at every corner.
   * - S5
     - A transient path on s1 is harmful in calibration, off or on.
     - Blocks a row
     - The path injects into cm, which the open Miller switch isolates
       from s1 in calibration, and it is disabled and its gates held until
       READY.
     - ``accuracy`` bench and row ``code_error``; ``trim`` decisions;
       ``class_b`` leakage row.
   * - S6
     - The quiescent budget did not add up.
     - Minor
     - The budget is kept as supply currents. The transient path adds
       0.31 uA at rest at tt and the trim DAC 0.37 uA.
     - ``quiescent`` bench, rows ``quiescent_current`` and the stretch row.
   * - S7
     - The trim span had little margin over the offset sigma.
     - Costs margin
     - The folding sinks have four times the first cut's area, so the
       offset sigma is about 0.8 mV against a span of at least 8 mV.
     - ``offset`` bench, row ``offset_coverage`` (200 samples a corner,
       3 sigma of offset over span within +/-0.75); ``trim`` bench.

Review of the third release
---------------------------

The third release was read netlist by netlist, with its benches, model and
layout, and a few cases were run beside the benches. Figures are from the
extracted core inside the closed loop unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - D1
     - READY rose on the 18th clock edge after rst_n. With an edge just
       before rst_n rises (21.0 us at ss_cold) it came at 200.4 us, over
       the 200 us row; the benches' own clock phase read 195.0 us.
     - Blocks a row
     - The controller drops its idle reset edge and one settle period, as
       cal and az are high from reset and the first stage settles through
       the synchroniser's periods. READY rises on the 16th edge: at most
       174.2, 180.8 and 170.8 us at tt, ss_cold and ff_hot over the clock's
       phase, with the output at READY 598.5 to 604.2 mV at 0 and 5 mA
       (``signoff sim ... power_up`` at the three corners).
     - ``power_up`` bench, rows ``startup_time_phase`` and
       ``output_at_ready_phase`` at three clock delays that put an edge
       about 0.2 us ahead of rst_n at every corner, 0 and 5 mA; the bench
       prints the lead as ``clock_lead_us``. ``controller_tb`` and
       ``tests/test_controller_cosim.py`` check the 16 edges.
   * - D2
     - The search kept the bit under trial while cmp was low, so the held
       code left the input between zero and one step from its null, always
       on one side: about -1.5 mV at the output on average, and most of the
       mean error of the yield record. Over 8 samples at tt the residual
       read -0.90 to +0.07 of a step.
     - Costs margin
     - One more finger of the DAC's unit mirror is steered into f2 while
       cal is high and to VSS through a PMOS otherwise: half a step that
       lowers the code under trial during calibration only and follows the
       step over the corners (0.500, 0.500 and 0.501 of it at tt, ss_cold
       and ff_hot, schematic). The residual reads -0.34 to +0.50 over the
       same 8 samples. The drawn core places the unit in the array's last
       row (DRC clean, LVS match). The model shifts its code by half a step
       while cal is high.
     - ``accuracy`` bench, own row ``search_residual`` (input difference
       at the held code over that sample's step, within +/-0.6, tt, 8
       samples); ``code_error``; ``model_match``.
   * - D3
     - loop, kick, class_b and error_budget went from an unchecked 200 us
       transient operating point (ss_cold) straight into AC or a
       transient. The inner margins at ss_cold and 5 mA read 138.8 and
       141.8 degrees against 85 to 95 at the other corners, unexplained.
     - Verification can pass falsely
     - Every operating point that these benches use is written out and
       must regulate: VOUT within 10 mV of 600 mV, the input difference
       within 2 mV and each detector gate within 5 mV of its bias, or the
       run fails. The 200 us state lands on the 2 ms one at all ten load
       points (at most 3 uV on VOUT). The two margins come from a Miller
       loop with little gain: s1 sits at 198 mV, below the first stage's
       range, and the driver is in triode (compensation note). The
       VSS-referred driver of the plan's third revision is the repair, and
       is listed in ``signoff/pending``.
     - ``loop``, ``kick``, ``class_b`` and ``error_budget`` with their
       regulation check; ``tests/test_measure.py``.
   * - D4
     - loop and kick held the transient path disabled at every corner,
       though it runs whenever READY is high, and no row covered the load
       step at 0 pF.
     - Blocks rows
     - Both benches run with the path enabled after an operating point with
       it disabled. Worst margins 69.2, 71.5 and 72.3 degrees outer and
       52.2, 58.1 and 47.8 degrees inner at tt, ss_cold and ff_hot; the
       kick decays everywhere (CI run on d9ec469). The ff_hot inner margin
       at 0 pF and no load holds its row by under 3 degrees, which the
       driver redesign must restore. The 0 pF load step reads 88.7 to
       121.9 mV under and 93.1 to 133.4 mV over.
     - ``loop`` and ``kick`` at every corner and ten load points, rows
       ``phase_margin``, ``inner_phase_margin``, ``kick_decay``;
       ``load_step`` rows ``undershoot_0pf`` and ``overshoot_0pf``.
   * - D5
     - The divider's 3 sigma read -2.93 to 2.88 mV at the output against
       +/-3 mV on the schematic alone, with nothing left for layout
       gradients.
     - Costs margin
     - Each unit is 6 um by 270 um (1620 um2, 45 squares): 11,340 um2 of
       rhigh with the dummies, against 5,040 um2. The 3 sigma reads -1.94
       to 1.91 mV at every corner (schematic), which leaves about 1 mV of
       the 3 mV budget term for gradients once the divider is drawn.
     - ``divider`` bench, row ``divider_mismatch`` (200 samples a corner).
   * - D6
     - On a clean clone with an empty HOME, ``make power-up-plot`` stopped
       for want of the layout's schematic, and ``make test`` relied on
       numpy, matplotlib and pytest being installed.
     - Minor
     - Every make target builds what it uses. The scripts run in a virtual
       environment under ``build/venv`` that the targets install on first
       use, and ``.ci/run`` runs ``make test`` as the README gives it and
       the sign-off in the same environment.
     - ``.ci/run`` on a clean clone with an empty HOME; the README's two
       commands run there.

Third round
-----------

The third revision of the plan brings a VSS-referred driver (T1, T2, T4),
which is not built yet and is listed in ``signoff/pending``. The two
findings that this release answers:

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - T3
     - Swapping the inputs would not change the search's sign, and a
       permanent half-step offset would not centre the residual.
     - Blocks a row
     - No swap. The half-step shift acts only while cal is high (D2).
     - ``accuracy`` bench, row ``search_residual``; ``model_match``.
   * - T5
     - One clock period fewer still gave 190.4 us at the worst phase.
     - Minor
     - Both the idle reset edge and one settle period are dropped (D1).
     - ``power_up`` bench, row ``startup_time_phase``.

After the fourth release
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Ref.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - A 5 mA release to no load at 0 pF left a sample at ss_cold
       oscillating.
     - Blocks a row
     - The rise detector sinks twice its push on cm from VOUT, so the push
       cannot lift VOUT.
     - Row ``release_no_load``.
   * - F2
     - READY read as regulation; no time set for VREF; supply rows called
       only unbuilt.
     - Minor
     - Documents now say READY checks no output, VREF precedes the search,
       and the driver misses both supply rows.
     - Scratch runs named in the commit.
