.. ==============================================================================
.. design_review.rst    Findings of the plan's review and their cover
.. ==============================================================================

=====================
Design Review Table
=====================

1 Scope
=======

This table follows each finding of the plan's design review (R1 to R7), each
case of the second review of the plan (S1), each finding of the review of
the sizing engine (E1 to E5), each finding of the review of the layout
that a part of the layout or the digital side now answers (F1 to F5) with
that review's note on the KLayout LVS, and each finding of the review of the views that a part now
answers (G1 and G2) with that review's note on the LEF key, the budget finding of the review of the layout (B1), and
the findings of the review of landed main 9d9e535 (L1 and L2) and those
of the review of landed main e26bf28 (M1 to M4), and the predriver sizes
that the layout refused (P1) and the input levels that the documents left
out (D1) into the project. It states the failing case, its severity, the fix or the reason for none, and the test or run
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
     - The loop bench is a command bench, ``benches/loop.tcl``. It moves the
       gates of the OTA input device off vcms in the netlist that signoff
       gives it, inserts Tian's probe between them and vcms, and fails unless
       those gates are sg13_hv_nmos of the OTA input's length and total width.
       vcms is labelled on metal in the top cell.
     - The rows loop_gain, phase_margin and phase_margin_mc in the whole run
       of README section 5. ``tests/loop.test`` runs the bench on the
       schematic netlist and fails it on a netlist without vcms, on a garbled
       or missing measure and on a wrong device on vcms.
   * - R2
     - The common mode falls below 1.0 V while switching, because both PMOS
       switches are off in the middle of an edge.
     - high
     - The predriver is inside lvds_tx. Its chains to the PMOS switch gates
       pull down hard and those to the NMOS switch gates pull up hard, so that
       the PMOS gates cross low and the NMOS gates cross high.
     - The rows ring_vcm_low and ring_vcm_high of the prbs bench
       (``benches/prbs.sp``, ``doc/prbs.rst``) at both edges and the 11
       corners, read at the pins and at the far end of the lumped line, in
       the whole run of 80638ca, which ended SIGNOFF PASS. The least
       common mode was 1.0608 V at ss_cold_high and the greatest 1.2645 V at
       ff_cold, both with 0.5 ns edges.
   * - R3
     - The phase margin fails with the lumped line, 35 deg at ss, 3.6 V,
       -40 C on the first cut.
     - high
     - The PMOS switch bulks moved from vdd to ptop, in their own n-well, so
       the on switch stays in triode. ``doc/compensation.rst`` gives the five
       attempts by hand and the mechanism. The engine now sizes the Miller
       capacitor from its loop model with the line and both terminations at
       line 1, ss, 3.6 V, -40 C with the wcs and the bcs passives, and then
       at every limits corner, and holds its switches to 0.3 of their vdsat.
       It came out at two units of 25.6 um (1.97 pF), and at three units
       (2.96 pF) once the OTA load took two fingers a side (F2).
     - The rows phase_margin (73.6 deg or more over 11 corners at line 0 and
       1) and phase_margin_mc (78.4 deg or more over 30 samples at line 1) in
       the whole run of README section 5, and the fault cc_tenth, which the
       phase_margin row catches. ``make proof`` holds the model's phase
       margin against Tian's probe at all 30 proof rows, within 4.1 deg.
   * - R4
     - The loop gain read at 1 kHz lies above the dominant pole.
     - high
     - The loop bench sweeps from 0.1 Hz and reads gain_db at 1 Hz.
     - The row loop_gain in the whole run of README section 5 (61.7 dB or
       more). ``tests/loop_cross.test`` compares the gain at 1 Hz at tt with a
       two-stage hand estimate from the operating point within 3 dB, and the
       unity-gain frequency and phase margin with the closed-loop response to
       vref within 10% and 3 deg. The engine's model predicts the gain at
       1 Hz, and ``make proof`` holds it against the probe within 0.26 dB at
       all 30 proof rows.
   * - R5
     - A size fault could be undone by resizing, caught by LVS instead of its
       row, or missed when the bias diode is drawn as a tail unit.
     - medium
     - ``make views`` writes the netlist and the layout from the committed
       sizes file without resizing, and ``make sizes``, which rewrites that
       file, is no part of a fault's build. The bias diode has its own entry in
       ``design/lvds_tx.sizes.tcl``, apart from the tail.
     - The fault tail_w_half of ``signoff/lvds_tx.toml`` fails spec:vod in
       the whole run of README section 5 (177.8 mV at ss_hot). The fault check
       does not report LVS of its copy, so ``signoff extract`` was run on a
       copy with the patch applied and ``make views`` rebuilt, and LVS
       matched with the tail at 18 fingers. The same was done for cc_tenth,
       which fails spec:phase_margin (26.9 deg at ss_cold, line 1), and LVS
       matched with the three 8.095 um units. Those LVS runs were made by
       hand on the layouts of commits cb9b7a6 and 1ba1434 and are not part
       of CI.
   * - R6
     - gm/ID tables without a width axis mispredict narrow devices.
     - high
     - ``tables/sweep.tcl`` sweeps every finger width that the layout draws
       (0.86, 1, 2, 4, 5 and 10 um), and ``alavex/tables.tcl`` looks a device
       up by its finger width. A width without a table is an error, so the
       engine can only choose characterised widths.
     - ``tests/tables.test`` fails an unknown finger width and fails when the
       sizes file names a finger width that the sweep does not hold. The
       tables of ``make tables`` give a 1 um nmos finger 1.25 (tt, 27 C) and
       1.58 (ss, -40 C) times the ID/W of a 10 um finger at vds 0.4 V
       (``doc/tables.rst`` section 7), as the review found. ``make proof``
       holds the predicted tail current within 0.064% and the unity-gain
       frequency within 6.3% at all 30 proof rows, with the two 1 um CMFB
       tail fingers looked up in their own table.
   * - R7
     - CI time is underestimated for transients.
     - high
     - A whole sign-off run is timed on this machine and under
       ``taskset -c 0,1`` whenever a bench is added.
     - The run times in README section 5, with the dc, zdiff, zcm, zse and
       loop benches. The PRBS7 bench, which will dominate, is not written
       yet.
   * - S1
     - The zse bench can read 50 ohm and pass while the other pin is near
       0 ohm. On the first-cut schematic at tt and 1 kHz, with inp high and
       100 ohm across the pins, an AC current into outp reads 0.64 ohm and one
       into outn reads 50 ohm, and the other data state swaps the pins
       (``tests/cases/zse_pins.sp`` with ngspice 45, outside CI).
     - medium
     - The zse bench must inject into each pin in both data states and report
       the reading furthest outside 40 to 140 ohm.
     - ``benches/zse.sp`` injects into each pin in both data states and
       prints every reading as zse_ohm, so the row reports the reading
       furthest outside the band. In the whole run of README section 5 the
       readings lie between 0.97 and 50.8 ohm, and the stretch row is unmet.
   * - E3
     - The passive corners move the loop figures. At ss, -40 C, line 1 the
       review read a unity-gain frequency of 10.99 MHz with the wcs passives
       and 13.00 MHz with the bcs ones on the first cut. One deck can load
       only one cornerRES section, so a proof point needs its own passive
       corner, and the tables need the passives.
     - high
     - ``make tables`` runs one deck per passive corner (typ, bcs, wcs) and
       temperature, and fits the rhigh sheet resistance, narrowing and head
       resistance and the cap_cmim capacitance per area and per edge.
       ``alavex/tables.tcl`` gives the resistance or capacitance of a drawn
       unit at a corner and temperature. ``make proof`` writes one deck per
       corner triple of MOS process, resistor corner and capacitor corner,
       each loading its three sections once, and a control script that
       sources each deck and runs its points with ``alter`` and
       ``set temp``. Each proof point takes the passives of the limits
       corners that share its process, supply and temperature, both where
       two do, and typ for the other typical points. The compensation is
       sized at ss, 3.6 V, -40 C, line 1 with the wcs and the bcs passives,
       and the worse is taken.
     - ``tests/tables.test`` holds the passive lookup at typ, 27 C against a
       hand calculation from the kit's parameters within 2% (the 1 by 14 um
       sense unit and the 25.6 um Miller unit) and requires more capacitance
       per area at wcs than at bcs. ``tests/predict.test`` requires 30
       point and passive rows from the 26 points, typ at every typical point,
       both passive corners at ss, 3.0 V, -40 C and ff, 3.6 V, 125 C, five
       decks with no triple twice and three sections in each. ``make proof``
       in CI runs all 30 rows with every figure. The notes of ``make sizes``
       give the least phase margin of the model over the sizing point and
       every corner, 71.8 deg at ss, 3.6 V, -40 C, line 1, bcs.
   * - E4
     - A listed proof miss still fails CI and hides the sign-off, so only
       dropping the point or widening a tolerance would turn CI green.
     - high
     - ``alavex/proof.tcl`` reads the alavex:miss:proof rows of
       ``signoff/pending``. A listed miss is printed and passes, an unlisted
       miss fails, and a listed row whose figure passes, or that names no
       point, fails. ``make test`` runs the proof and then the whole
       sign-off whatever the proof returns, and fails if either failed.
     - ``tests/proof.test`` runs a listed miss, the same miss unlisted, a
       stale listed row and a row that names no point. The ``test`` target
       of the Makefile runs ``make proof`` and ``make signoff`` in one shell
       line that keeps the status of both.
   * - E1
     - Size-fault patches hold lines of the sizes file, so they stop applying
       once the engine writes that file, and the faults check fails on a
       correct design.
     - high
     - The patches tail_w_half and cc_tenth were rewritten against the file
       that the engine writes, in the commit that made it generated, again
       when the engine came to write the CMFB amplifier and the Miller
       capacitor, and again with the matched arrays. Each header gives the
       value before and after (tail 36 to 18 fingers of 10 um, 360 um to
       180 um of width, Cc 2.961 pF to 0.299 pF, the three units scaled by
       1/sqrt(10)). A change of the engine that moves those lines rewrites the
       patches in the same commit.
     - The faults check of the whole run of README section 5, in which both
       patches apply and each fails its row.
   * - E2
     - At line 1 the far-end 100 ohm lies across the pins at 1 kHz, so
       1/Iac minus 100 reads about 99 ohm, and a driver of half the
       impedance would move that reading by about 1%.
     - high
     - The proof's zdiff figure takes both terminations out at line 1,
       Z = 1 / (1 / (1/Iac - 100) - 1/100), computed in ngspice.
     - ``tests/predict.test`` runs the proof's zdiff lines on a stand-in
       driver that is a resistor across the pins. A driver of the predicted
       5 kohm passes at line 0 and line 1, and one of half that fails at
       both. ``make proof`` holds zdiff within 2.1% at all 30 proof rows.
   * - E5
     - A termination study that sizes the tail with the pins open sizes it
       for 8.4 uA across the sense resistors alone, so the terminated driver
       shows Vod near 1 mV and the study measures a bias error.
     - medium
     - The study's targets differ from the committed ones only in
       ``loop_load``, which gives open pins to the CMFB amplifier and
       compensation steps alone. The tail current, the switches and the
       operating point of the loop model stay those of the terminated
       driver. ``benches/study.tcl`` stops before any loop figure of the
       study driver when its Vod at tt lies outside the vod row.
     - The run of ``make study`` in ``doc/termination_study.rst``, where the
       study driver's Vod at tt is 354.4 mV and only its Miller capacitor
       differs. ``tests/study.test`` holds the Vod gate just inside and just
       past both ends of the row.
   * - F1
     - Once the mirror is one array of equal fingers, a tail_w_half patch
       that writes the tail at 5 um fingers beside the 10 um diode can't be
       drawn. The fault copy then crashes, which is no catch, and the faults
       check fails on a correct design.
     - high
     - The patch halves the tail's finger count instead, 36 to 18 fingers of
       10 um (360 um to 180 um), which keeps 19 fingers in a row centred on
       the diode. The layout generator refuses a tail of another finger width
       than the diode's with a message that names the mirror.
     - The faults check of the whole run of README section 5, where
       tail_w_half fails spec:vod with 177.8 mV at ss_hot. ``signoff
       extract`` on a patched copy rebuilt with ``make views`` matched LVS,
       run once outside CI. ``tests/layout.test`` runs Magic on a sizes
       file with the tail at 5 um fingers, which must write no GDS and name
       the mirror.
   * - F2
     - Two single fingers of the OTA load lie a finger pitch apart and can
       never share a centroid, and the CMFB tail, a source mirrored from the
       diode, was in no matched group.
     - high
     - The engine sizes the OTA load with two fingers a side, which the
       layout draws as ABBA, and reruns the amplifier and compensation steps
       on it. The OTA's current doubled to 23.3 uA at tt, and the Miller
       capacitor took a third unit. The CMFB tail takes an even count, two
       1 um fingers, drawn in two halves placed symmetrically about the
       mirror's centre and centred on its height. The OTA pair stays at two
       fingers a side in ABBA. ``alavex/sizes.tcl`` holds the count rules,
       which the engine and the generator both apply.
     - ``tests/arrays.test`` holds the committed sizes file to the rules and
       fails a case just past each (an odd and a single CMFB tail, one and
       three load fingers a side, an even one-row mirror). ``tests/layout.test``
       runs Magic on such sizes files, which must write no GDS. The centroid
       check of ``make checks`` measures 0.0000 um for the OTA load and the
       CMFB tail against the diode on the block (``doc/matching.rst``).
   * - F3
     - The rule scripts' cross-check named TM2.c, which in this kit is
       TopMetal2 density, for the wide TopMetal2 space, the recommended
       TM2.bR, and never named the 0.6 um rules M1.f and M2.f to M5.f. The
       kit's LU.b passes an N+ area of which any part touches the tie grown
       by 20 um, so an N+ strip from 15 to 25 um off a tie passes it.
     - high
     - ``checks/wide_metal.py`` holds the 11 rules M1.e, M1.f, M2.e to M5.e,
       M2.f to M5.f and TM2.bR in one table. ``checks/lu_b.py`` grows the
       contacted substrate ties with a circle and flags any part of an N+
       area beyond 20 um. ``doc/rules.rst`` gives the difference from the
       kit's deck as read from its source, where the tie also grows as an
       octagon whose corners reach 21.66 um. The project runs no DRC deck
       of the kit outside the sign-off. ``make checks`` runs both scripts on
       the block in CI.
     - ``tests/wide_metal.test`` draws for each rule a base case 0.01 um
       under the space and 0.01 um past the width and run thresholds, which
       fails, and the space at the limit, the width under and the run under,
       each moved alone, which pass. ``tests/lu_b.test`` draws N+ at 19.9,
       20.0 and 20.1 um from a tie, corners at 19.940 and 20.082 um, the
       strip from 15 to 25 um, which must fail at 25.000 um, and a square
       inside the deck's octagon, which must fail at 20.893 um. On the block
       the farthest N+ lies 11.600 um from a tie, and the least spaces of
       M3.f and M5.f stand exactly at their 0.6 um, which passes.
   * - F4
     - A mirror-error figure computed from the centroid offset that the check
       caps at 0.05 um reads about 4 ppm by construction, the first placement
       can't be drawn by the new generator, and nothing simulated the figure.
       The landed generator put the diode beside the tail row, about 20 um
       off its centre.
     - medium
     - ``benches/gradient.tcl`` simulates the tail mirror and the CMFB tail
       with one instance a finger, each with a threshold shift from its
       drawn position, for 1 mV per 100 um in x and then in y, at tt. The
       positions of the arrays come from the centroid check on the GDS, and
       those of the first placement from a list that
       ``tests/cases/first_placement.sh`` wrote once from the generator of
       commit 8b4ae68.
     - ``doc/matching.rst``, where the first placement's tail errs by
       +0.123% in x and the arrays' by +0.00003%. ``tests/gradient.test``
       holds the simulated x error of the first placement within 20% of
       the hand figure, offset times gradient times gm/ID (+0.1223%), and
       its y error under 1% of its x error.
   * - F5
     - The XSPICE fallback of the co-simulation replayed an Icarus recording.
       A d_source with a committed 127-bit vector would drive the block in
       the sign-off, and would go stale unseen if the Verilog changed.
     - medium
     - No fallback is built, because d_cosim runs under signoff. The deck
       ``benches/cosim.sp`` loads the Verilator model of
       ``digital/prbs7.v`` as ``$ROOT/build/digital/prbs7.so``, which
       ``make digital`` compiles from the source in every CI run, and signoff
       writes out ``$ROOT`` in its run folder. No bit vector is committed.
     - ``tests/serializer.test`` runs the same serializer alone in ngspice
       and holds its first 127 bits to the testbench's reference, and
       ``make cosim`` drives the extracted block with it under
       ``signoff sim`` at tt and fails on a bit received inverted at the far
       end. The fault prbs7_wrong_tap plants x^7 + x^5 + 1 and must fail
       ``make digital-test``.
   * - B1
     - The prbs runs cost twice what the plan said. One run on the landed
       extracted netlist took 158 s on one core at a 20 ps maximum step, and
       at 50 ps the common-mode extremes read up to 7 mV off.
     - medium
     - The step was chosen from runs at 20 and 50 ps at tt and
       ss_cold_high at both edges, and at the points of least margin of a
       20 ps run of all 22 points. 50 ps moved no figure by more than 8.4%
       of its margin to its row (ring_vcm_low at ss_cold_high, 0.5 ns edges,
       4.7 mV of 56.1 mV), under the fifth allowed, so the bench runs at
       50 ps. The whole run is timed on two cores.
     - The step record of 80638ca. Its clean-clone ``.ci/run`` under
       ``taskset -c 0,1`` took 45 min 44 s, with the 22 prbs runs in the
       whole sign-off, whose spec check took 1590 s. Since 17181dd the bench
       runs at trtol 1 and 35 ps, from the study of row M2.
   * - G1
     - The model check could not see the model's dynamics, and read figures
       that report.json does not hold. At 400 Mb/s a model with twice the
       real edge and predriver delay moves the eye far less than 10%, and
       report.json holds only the worst of each row, so the model at tt
       would have been held to the worst of 11 corners.
     - high
     - ``checks/model_check.tcl`` reads the extracted side from the
       ``values.csv`` of the same whole run, at each corner and place, and
       runs both netlists at tt in the prbs bench at 5 Gb/s and in the zcm
       bench, holding the far-end eye, the eye's delay from its bit's edge
       and zcm at 1 MHz within 20%. ``doc/model.rst`` gives the model and
       the check.
     - ``tests/model.test``: the planted faults of
       ``tests/cases/model/faults.tcl`` each miss their figure against the
       whole run of 0d9f700, the tail current doubled on vod, the edge
       doubled on the eye at 5 Gb/s, the predriver delay doubled on the far
       delay and the unity-gain frequency doubled on zcm at 1 MHz, and a
       swapped polarity on vod. Against the same run the committed model
       read the eye at 5 Gb/s as 276.6 mV against the block's 232.2 mV
       (+19.1%), the far delay as 0.447 ns on both, and zcm at 1 MHz as
       10.8 ohm against 12.1 ohm (-11%). ``make model-check`` runs in CI
       after the whole sign-off, and in the clean-clone ``.ci/run`` of
       1cdfd34 it held 58 of 58 figures within their tolerance.
   * - G2
     - Nothing measured NW.b1 between the PMOS switches' well on ptop and the
       predriver's wells on vdd. The kit's deck joins a PMOS's source and
       drain through its channel, puts both wells on one net and never
       applies the rule there, so a resized predriver could leave 1.0 um
       where 1.8 um is needed and nothing would fail.
     - high
     - ``checks/nw_b1.py`` (KLayout Python) takes the nets of the n-wells
       from their N+ ties, the top cell's labels and KLayout's device
       extraction with each PMOS channel kept apart, and measures the least
       space between every pair of wells on different nets. It prints each
       violation with its place and space and fails on any. ``make checks``
       runs it on the block in CI. The pending row alavex:check:nw_b1 stays
       open and names it as the stand-in for the kit's rule.
     - ``tests/nw_b1.test`` draws its cases at test time: wells on different
       nets at 1.79 um (fails), 1.80 and 1.81 um (pass), one net at 1.0 um
       (passes), a PMOS whose channel joins a vdd well to a ptop well 1.0 um
       away (fails), unequal spaces in both orders, and a missing, garbled
       or empty GDS, a GDS without n-wells and one with all wells on one net
       (each fails). The fault nw_b1_near widens a predriver well to 1.7 um
       from the switch well and must fail ``make checks`` with the script's
       violation (row L1). On the block the least space between wells on different
       nets is 2.130 um, between the left predriver's well and the switch
       well.
   * - L1
     - The fault nw_b1_near widened a predriver vdd well to 1.0 um from the
       switches' ptop well. Since the guard rings landed, the outer P+ ring
       on vss lies in that gap, so the well overlapped it. On that copy
       signoff's DRC failed on NW.c1, pSD.c and NW.f1 with no NW.b1 marker,
       so the fault no longer planted NW.b1 alone, and the pending row
       alavex:check:nw_b1 described a geometry that the fault no longer drew.
     - medium
     - The fault moves the well to 1.7 um from the ptop well, which keeps it
       0.68 um clear of the ring (NW.f1 asks 0.62 um). The pending row
       keeps its 'tool:' reason and now says what that copy shows.
     - The faults check of the whole ``signoff run``, where ``make checks``
       must fail with "nw_b1  violation  1.700 um between ptop and vdd". On
       the patched copy ``signoff run --only drc`` passed with no violation
       and ``checks/nw_b1.py`` reported a violation of 1.700 um between
       ptop and vdd at (27.110, 46.480).
   * - L2
     - ``checks/guard_rings.py`` judged the innermost closed ring of each
       kind round a switch. A closed ring further out, such as a P+ ring
       round the whole block, let a switch pass while its own ring was cut
       open.
     - medium
     - The script takes the nearest ring round each switch, closed or open.
       Its inner edge is the hole of the innermost ring after the closing
       that finds open rings, and its ties are those on that edge. Where
       they do not close, the ring is reported open at its cuts, whatever
       lies further out.
     - ``tests/guard_rings.test`` draws an NMOS in a P+ ring cut open inside
       a closed P+ ring, which must fail with the inner ring open at
       (3.600, 0.540), and an NMOS in a closed P+ ring inside a ring cut
       open, which must pass. The 28 cases from before keep their results.
   * - M1
     - At every -40 C corner on the extracted block the prbs bench's
       operating point failed in gmin and source stepping and ngspice fell
       back to its transient operating point, in 10 of the 22 runs of the
       whole sign-off. The start cost about 16 s of each such run, and the
       transient started from a point that is no operating point of the
       circuit.
     - medium
     - The serializer's reset is drawn active low and inverted past its
       bridge, so that an iteration that reads the analog reset node near
       0 V still holds the start logic in reset. Nodesets on the bridges and
       the predriver did not help. ``doc/prbs.rst`` section 4 gives the runs.
     - ``make prbs-runs`` reads every run's log of the whole sign-off and
       fails on the transient fallback, a failed source stepping or an
       unfinished transient. ``tests/prbs.test`` holds it to the logs of one
       run before and after the change. On the whole runs of e26bf28 and
       ab997ce, made side by side on two cores each, it named the 10 runs
       at -40 C of the first and passed 22 of 22 runs of the second. The
       start of one run up to 2 ns at ss_cold_high fell from 16.2 s to
       4.8 s.
   * - M2
     - With XSPICE devices in the deck ngspice ran the prbs bench at trtol 1,
       not 7, and the 50 ps step read the common mode's least up to 6.0 mV
       and its greatest up to 4.6 mV optimistic against a 5 ps reference,
       while nothing checked that the ring rows' margins stayed well above
       that error.
     - medium
     - The deck sets trtol through ``xtrtol``. A study of trtol 1 and 7 at 10
       to 50 ps against trtol 1 at 5 ps, at ss_cold_high and ff_cold at both
       edges, found no faster setting at no larger error, and the bench runs
       at trtol 1 and 35 ps, the most accurate setting at the bench's old
       time (6% more at tt and fs_hot, before the start's saving at the cold
       corners). Its resolution is 5.32 mV for vcm_min and 4.41 mV for
       vcm_max.
     - ``doc/prbs.rst`` section 5 gives the study. ``make prbs-runs`` fails
       where a ring row's reading stands closer to its limit than four times
       the resolution, and ``tests/prbs.test`` holds it to margins 0.1 mV on
       each side of that in both rows, a missing point and a garbled or
       missing ``values.csv``. On the whole run of ab997ce 44 of 44 ring
       readings stood further from their rows than four times the
       resolution, the least ring_vcm_low 60.1 mV from its row. Its spec
       check took 2644 s against 2651 s for that of e26bf28 beside it.
   * - M3
     - ``make``, the README's first command, did not build the serializer's
       Verilator model, so ``signoff run`` after it on a clean clone gave no
       value at any prbs point and ended SIGNOFF FAIL.
     - medium
     - ``make`` builds ``build/digital/prbs7.so`` after the views.
     - README section 1. On a clean clone of ab997ce, ``make`` ended with
       status 0 in 494 s on one core and left ``build/digital/prbs7.so``, and
       ``signoff sim signoff/lvds_tx.toml prbs --corner tt --at
       tedge_ns=0.1`` then ran the bench on the extracted block (vcm_min
       1.1101 V, eye 356.5 mV). The whole ``signoff run`` after ``make`` was
       not run on that clone.
   * - M4
     - ``serializer::driven_figures`` took nan and inf as numbers, as Tcl's
       ``string is double`` does, and the cosim deck's least and greatest
       far-end readings start at 1 kV and -1 kV, so a pattern without ones
       or without zeros would have left a start standing as a figure.
     - low
     - The serializer's figures must be finite decimal numbers, as the prbs
       post script's already were. The cosim deck counts the ones and zeros
       it judges, and ``make cosim`` fails where either is none or the two do
       not add up to the bits.
     - ``tests/serializer.test``: a figure of nan and one of -inf fail, a
       pattern of ones alone and one of zeros alone fail with their start
       left standing, and counts that do not add up fail. ``make cosim`` on
       the extracted block at tt counted 64 ones and 63 zeros.
   * - P1
     - The engine sized target sets that differ from the committed ones
       only in the predriver's rules without complaint, and gave
       pre_ngate_n one finger of 1.0 um, which the layout generator refused
       with "np2n leaves no room for Via2". The inverter's drain strap
       covered half the finger, which left 0.18 um for Via2 on a 1.0 um
       finger. A 0.86 um finger would also have left its drain strips under
       the least Metal2 area.
     - high
     - The inverter's straps cover as much of a short finger as one row of
       Via2 needs, and its strips widen to the least Metal2 area. The least
       finger, 0.66 um, is stated once in ``alavex/sizes.tcl``. The engine's
       predriver step chooses among drawable widths only and refuses a
       crossing that no drawable width meets, naming the device, and the
       engine's last step and the generator apply the same drawing rule,
       ``sizes::drawable``. The narrow sets also showed a tie stack 0.2 um
       from the vss spine (M2.b), which the generator now keeps clear.
     - ``make predriver-sweep`` (``doc/layout.rst`` section 9): of 20 sets
       at f410d78, 17 were drawn clean in DRC, LVS and ``make checks``,
       with fingers down to 0.86 um, and 3 were refused by the engine
       naming pre_ngate_n. CI draws and judges edge_250_cross_021 (0.86 um)
       and edge_250 (1.0 um) beside the shares variant.
       ``tests/engine.test`` sizes the predriver of every set of the sweep
       and asks ``sizes::drawable`` of the result, and holds the choice to
       0.66 um and nothing under it. ``tests/layout.test`` draws the
       predriver at 0.66 um and refuses 0.655 um.
   * - D1
     - No document gave the input levels. The predriver runs from vdd with
       no level shifter, so 1.2 V logic switches the model but not the block.
     - medium
     - README section 12 and ``doc/model.rst`` section 2 give 0 to vdd.
     - Documents only.

3 Note on the KLayout LVS
=========================

The review of the layout also noted that the KLayout LVS run could excuse
every mismatch through one pending row. ``make lvs-klayout`` excludes no
device class. It runs the kit's deck as shipped on inputs that
``checks/klayout_lvs.py`` writes from the GDS and ``design/lvds_tx.spice``,
and passes only where the deck's log says that the netlists match and its
LVS database pairs every circuit, device, net and pin. On the block it pairs
all 31 devices of the four classes, 22 nets and 8 pins, and the pending row
alavex:check:klayout_lvs is dropped. The fault outp_outn_short_klayout
shorts outp to outn in the layout, and ``make lvs-klayout`` must fail on it.
``tests/klayout_lvs.test`` also fails a schematic with one switch drain
moved from outn to outp, and a log that says match beside a database that
does not.

4 Note on the LEF Key
=====================

The review of the views also noted that a LEF fault planted on the committed
copy would be seen only by the rebuilt check if the cell's ``lef`` key named
the built copy. The key of ``signoff/lvds_tx.toml`` names the committed
``views/lvds_tx.lef``, and a [[rebuilt]] entry holds it equal to
``build/lef/lvds_tx.lef``. The fault lef_outp_on_outn moves the outp PIN of
the committed copy onto the Metal4 track of outn and must fail the lef check
itself. In a copy of the project with the patch applied,
``signoff run --only lef,rebuilt`` failed lef with "PIN outp is off its
net's Metal4 at (1, 41)" and one piece of Metal4 under no PIN or OBS at the
uncovered outp track, and failed rebuilt with the committed copy differing
from the built one.

