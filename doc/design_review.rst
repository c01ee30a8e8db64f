.. ==============================================================================
.. design_review.rst    Findings of the plan's review and their cover
.. ==============================================================================

=====================
Design Review Table
=====================

1 Scope
=======

This table follows each finding of the plan's design review (R1 to R7) and each
case of the second review of the plan (S1) into the project. It states the
failing case, its severity, the fix or the reason for none, and the test or run
of this project that covers it. A finding whose part is not built yet says so
and names the pending row that holds it open.

2 Findings
==========

The following table gives one row per finding.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMFB loop lies wholly inside the extracted block, so a plain deck
       has no place for the loop probe and the loop rows would fail by crash.
     - high
     - The loop bench will be a command bench that cuts the OTA input gate off
       vcms in the netlist that signoff gives it. vcms is labelled on metal in
       the top cell of the layout now.
     - Not yet covered. The loop bench comes with the impedance and loop
       issue, and the rows loop_gain, phase_margin and phase_margin_mc stay
       pending.
   * - R2
     - The common mode falls below 1.0 V while switching, because both PMOS
       switches are off in the middle of an edge.
     - high
     - The predriver is inside lvds_tx. Its chains to the PMOS switch gates
       pull down hard and those to the NMOS switch gates pull up hard, so that
       the PMOS gates cross low and the NMOS gates cross high.
     - Not yet covered. The PRBS7 bench is not written, and the rows
       ring_vcm_low and ring_vcm_high stay pending.
   * - R3
     - The phase margin fails with the lumped line, 35 deg at ss, 3.6 V,
       -40 C on the first cut.
     - high
     - None yet. The compensation is closed at line 1 in the loop issue, and
       the capacitor region of the layout leaves room for 50 pF.
     - Not yet covered. The phase_margin rows stay pending.
   * - R4
     - The loop gain read at 1 kHz lies above the dominant pole.
     - high
     - None yet. The loop bench will read the gain at 1 Hz from a sweep that
       starts at 0.1 Hz.
     - Not yet covered. The loop_gain row stays pending.
   * - R5
     - A size fault could be undone by resizing, caught by LVS instead of its
       row, or missed when the bias diode is drawn as a tail unit.
     - medium
     - ``make views`` writes the netlist and the layout from the committed
       sizes file without resizing. The bias diode has its own entry in
       ``design/lvds_tx.sizes.tcl``, apart from the tail.
     - The fault tail_w_half of ``signoff/lvds_tx.toml`` fails spec:vod in
       the whole run of README section 5 (174.4 mV at ss_hot). The fault check
       does not report LVS of its copy, so ``signoff extract`` was run on a
       copy with the patch applied and ``make views`` rebuilt, and LVS
       matched. That LVS run is not part of CI.
   * - R6
     - gm/ID tables without a width axis mispredict narrow devices.
     - high
     - The sizes file gives every finger width and finger count explicitly,
       so the tables can be looked up by finger width.
     - Not yet covered. The tables and the engine are not written, and
       alavex:sizing:tables stays pending.
   * - R7
     - CI time is underestimated for transients.
     - high
     - A whole sign-off run is timed on this machine and under
       ``taskset -c 0,1`` whenever a bench is added.
     - The run times in README section 5, 59 s on 8 cores and 169 s under
       ``taskset -c 0,1`` with the dc bench alone. The PRBS7 bench, which
       will dominate, is not written yet.
   * - S1
     - The zse bench can read 50 ohm and pass while the other pin is near
       0 ohm. On the first-cut schematic at tt and 1 kHz, with inp high and
       100 ohm across the pins, an AC current into outp reads 0.64 ohm and one
       into outn reads 50 ohm, and the other data state swaps the pins
       (``tests/cases/zse_pins.sp`` with ngspice 45, outside CI).
     - medium
     - The zse bench must inject into each pin in both data states and report
       the reading furthest outside 40 to 140 ohm.
     - Not yet covered. The zse bench is not written, and the rule stands in
       the reason of the pending row alavex:bench:zse.
