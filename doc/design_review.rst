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
     - Planted fault ``miller_wrong_node`` fails ``phase_margin`` and
       ``inner_phase_margin``; ``tests/test_measure.py`` checks the margin
       code on loops with known answers.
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
     - ``accuracy`` bench with mismatch samples. The 200-seed divider run
       is not built yet and is listed as pending.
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
     - Not built yet: a DC run of at least 200 fixed-seed samples per corner
       of the untrimmed input offset, whose mean magnitude plus 4 sigma must
       lie below the span.
     - Listed in ``signoff/pending``.
   * - 3
     - READY is a clock count, and no row checked VOUT when it rises.
     - ``t_ready_us`` is the later of READY rising and VOUT entering 594 to
       606 mV for good, and the output at READY is a row.
     - ``power_up`` bench, row ``output_at_ready`` at 0 and 5 mA.
