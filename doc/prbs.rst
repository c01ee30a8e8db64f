.. ==============================================================================
.. prbs.rst    Datasheet of the PRBS7 switching bench
.. ==============================================================================

=====================
PRBS7 Switching Bench
=====================

1 Description
=============

The prbs bench drives lvds_tx with the co-simulated PRBS7 serializer through
the lumped line and reads the common mode, the supply current and the eye of
one whole pattern. The deck ``benches/prbs.sp`` runs the transient and writes
its waveforms to ``prbs.dat`` in the run's folder. The post script
``benches/prbs.tcl figures`` reads them and prints the figures. signoff runs
the bench on the extracted block at the 11 corners and at both edges of the
rows ring_vcm_low, ring_vcm_high, isupply_switching and eye_height.

2 Conditions
============

The bench runs under the conditions of the following table.

================  ==========================  =======================================
Condition         Value                       Source
================  ==========================  =======================================
ui_ns             2.5 (400 Mb/s)              ``at`` of the rows
tedge_ns          0.1 and 0.5                 ``at`` of the rows, edges of both bridges
Lead-in           16 bits                     deck
Pattern           127 bits, one period        deck, PRBS7 of ``digital/prbs7.v``
Run length        144 UI, 360 ns              deck, lead-in, pattern and one UI
Maximum step      50 ps                       deck, ``step_ps`` (section 5)
Line              0.85 pF, 5 nH, 0.85 pF      deck, on each conductor
Near end          100 ohm across the pins     deck
Far end           100 ohm across farp, farn   deck, ``far_ohm``, 50 only in section 7
Reference         ibias_ua and vref_v         ``design/lvds_tx.bench.sp``
Solver            KLU                         ``[spice]`` of ``signoff/lvds_tx.toml``
================  ==========================  =======================================

Bit k of the serializer stands on ``data`` from (k + 0.5) UI to (k + 1.5) UI.
The pattern window runs from the start of bit 16 at 16.5 UI for 127 UI, to
143.5 UI. After 16 bits of lead-in the driver repeats the same response each
period, so any window of one period holds each edge of the pattern once.

3 Figures
=========

The post script prints the figures of the following table. Every figure is
read over the pattern window.

==============  ==================================================================
Figure          Definition
==============  ==================================================================
vcm_min_v       least of (outp + outn) / 2 at the pins and (farp + farn) / 2 at
                the far end, at every time point of the window and at its
                interpolated ends
vcm_max_v       greatest of the same
vcm_pp_mv       vcm_max less vcm_min at the pins alone, for the datasheet
isupply_ma      mean of the current out of vsupply by the trapezoid rule, which
                holds the reference current and the predriver's charge
eye_height_mv   far-end eye, the least of the highs less the greatest of the
                lows, at the best of 32 phases and 5 latencies
eye_latency_ui  latency of the best eye, 0 to 4 UI
eye_phase       phase of the best eye, 0 to 31
==============  ==================================================================

The sent bits are read on ``data`` at the centre of each UI against the
middle of its two levels, and the 127 bits of the window must hold each
nonzero 7-bit state once, which only one whole period of a PRBS7 does. The
eye is searched over a fixed set of points. Sample j of phase p lies
(j + (p + 0.5) / 32) UI after the window's start, for j from 0 to 126, and at
latency L it is judged against the bit sent L UIs before bit 16 + j. The far
end is read between time points by linear interpolation. The latency search
keeps the eye open at rates where the predriver and the line delay the far
end by more than a UI.

The post script exits 1 with a message, and the run then gives no figure,
in each of the cases of the following table.

========================================  ==========================================================
Case                                      Message begins
========================================  ==========================================================
counts or UI missing, twice or garbled    the deck printed N lines of NAME, or garbled NAME
waveforms missing                         cannot read PATH
column missing                            the waveforms' header is not
line short, garbled or nan                garbled line N of the waveforms
time not rising                           time does not rise at line N
fewer than 127 bits run                   the deck ran N bits, fewer than one period of 127
lead-in under 4 bits                      the deck's N bits of lead-in are fewer than
run ended before the window's end         the run ended at T ns, before the pattern's end
data never switches                       data never switches
bits of the window not one period         the pattern is not one whole PRBS7 period
no eye opening                            no eye opening at any of 32 phases and 5 latencies
========================================  ==========================================================

A closed eye ends the run rather than printing a figure, because the
eye_height row is a stretch row and a wrong-sense or broken block must still
fail the sign-off.

4 Start of the Run
==================

d_cosim holds both of the serializer's outputs low at the operating point,
before its first event. Both PMOS switches are then on, the outputs sit at
3.29 V and the CMFB rails, and on the schematic at tt the common mode took
about 33 UI to come back to 1.2 V, past the 16 bits of lead-in.
``benches/serializer.sp`` therefore holds ``data_n`` high while reset is on
and ``data`` is still low, which holds only at the operating point, as the
reset puts a one on ``data`` within picoseconds. ``data`` passes a buffer of
the same 1 ps delay as the OR gate, so both outputs keep their alignment. A
voltage source in series with the ``data_n`` bridge did the same, but the
extracted block then took over four times as long over the first 13 UI, and
it was dropped. The common mode now settles within the first two UI.

5 Maximum Step
==============

5.1 All Points at 20 ps
-----------------------

The following table gives the figures of one ``signoff sim`` run of all 22
points at a 20 ps maximum step (``--at step_ps=20``, six cores), on the
extracted block of 80638ca. Every row is met at every point.

====================  ======  ========  ========  ==========  =======
Corner                Edge    vcm_min   vcm_max   isupply     eye
                      ns      V         V         mA          mV
====================  ======  ========  ========  ==========  =======
tt                    0.1     1.1088    1.2436    4.005       356.5
tt                    0.5     1.0873    1.2501    4.032       356.5
ff_hot                0.1     1.1034    1.2412    4.075       357.6
ff_hot                0.5     1.0952    1.2444    4.118       357.6
ss_cold               0.1     1.1141    1.2420    3.936       354.3
ss_cold               0.5     1.0846    1.2508    3.948       354.2
ff_hot_low            0.1     1.1299    1.2304    3.977       355.3
ff_hot_low            0.5     1.1252    1.2304    3.998       355.3
ss_cold_high          0.1     1.0875    1.2535    4.027       356.1
ss_cold_high          0.5     1.0561    1.2625    4.060       356.1
ss_hot                0.1     1.1184    1.2280    3.900       350.2
ss_hot                0.5     1.1139    1.2282    3.909       350.2
ff_cold               0.1     1.1065    1.2612    4.101       360.4
ff_cold               0.5     1.0839    1.2669    4.158       360.4
ss_cold_passive_fast  0.1     1.1141    1.2426    3.936       354.0
ss_cold_passive_fast  0.5     1.0850    1.2515    3.948       354.0
ff_hot_passive_slow   0.1     1.1044    1.2406    4.075       357.9
ff_hot_passive_slow   0.5     1.0957    1.2438    4.118       358.0
sf_cold               0.1     1.1296    1.2433    3.960       355.4
sf_cold               0.5     1.1149    1.2470    3.979       355.4
fs_hot                0.1     1.1212    1.2305    3.950       354.2
fs_hot                0.5     1.1058    1.2336    3.965       354.2
====================  ======  ========  ========  ==========  =======

The points of least margin are ss_cold_high at 0.5 ns for ring_vcm_low
(56.1 mV above 1.0 V), ff_cold at 0.5 ns for ring_vcm_high (133.1 mV under
1.4 V) and for isupply_switching (1.842 mA under 6 mA), and ss_hot for
eye_height (150.2 mV above 200 mV). The slow edge gives the lower common
mode at every corner, by up to 31.4 mV at ss_cold_high.

5.2 20 ps against 50 ps
-----------------------

The following table gives the move of each figure from 20 ps to 50 ps and
that move as a share of the figure's margin to its row at 20 ps, at tt and
ss_cold_high (both edges) and at the other points of least margin. The 50 ps
runs are ``signoff sim`` runs of the same netlist with ``--at step_ps=50``.

====================  ====  ==================  ==================  ==================  =================
Corner                Edge  vcm_min             vcm_max             isupply             eye
                      ns    mV, share           mV, share           uA, share           mV, share
====================  ====  ==================  ==================  ==================  =================
tt                    0.1   +1.2, 1.1%          -3.3, 2.1%          +0.1, 0.01%         -0.002, 0.00%
tt                    0.5   +3.9, 4.4%          -4.5, 3.0%          +0.4, 0.02%         0.000, 0.00%
ss_cold_high          0.1   +4.1, 4.7%          -5.0, 3.4%          +0.1, 0.00%         +0.001, 0.00%
ss_cold_high          0.5   +4.7, 8.4%          -4.1, 3.0%          +0.4, 0.02%         -0.001, 0.00%
ff_cold               0.1   0.0, 0.02%          -2.5, 1.8%          +0.1, 0.01%         -0.017, 0.01%
ff_cold               0.5   +1.9, 2.3%          -2.4, 1.8%          +0.6, 0.03%         -0.013, 0.01%
ss_hot                0.1   +3.4, 2.8%          -2.6, 1.5%          0.0, 0.00%          -0.002, 0.00%
ss_hot                0.5   +4.2, 3.7%          -2.8, 1.6%          +0.3, 0.01%         -0.001, 0.00%
====================  ====  ==================  ==================  ==================  =================

The larger step reads both common-mode extremes optimistic, the least higher
and the greatest lower, by up to 5.0 mV, because it steps over the peaks of
the spikes at the edges. Its largest move is 8.4% of a margin, for
ring_vcm_low at ss_cold_high with 0.5 ns edges, under the fifth that the
bench allows. The supply current moves by under 1 uA and the eye by under
0.02 mV. The bench therefore runs at 50 ps. Where a common-mode margin falls
under 25 mV, five times the largest move, this comparison no longer holds
and the step must be chosen again.

5.3 Time
--------

A run of the extracted block took 148 to 217 s of wall time at 20 ps with six
runs at once, and 115 to 131 s at 50 ps with up to four runs at once on the
machine, in the runs of section 5.1 and 5.2.

6 Results of the Whole Run
==========================

The following table gives the figures of the whole ``signoff run`` in the
clean-clone ``.ci/run`` of 80638ca under ``taskset -c 0,1``, at the bench's
50 ps step on the extracted block. Every binding row is met at every point,
and the run ended SIGNOFF PASS.

====================  ======  ========  ========  ==========  =======
Corner                Edge    vcm_min   vcm_max   isupply     eye
                      ns      V         V         mA          mV
====================  ======  ========  ========  ==========  =======
tt                    0.1     1.1101    1.2403    4.005       356.5
tt                    0.5     1.0912    1.2455    4.032       356.5
ff_hot                0.1     1.1038    1.2389    4.075       357.5
ff_hot                0.5     1.0972    1.2409    4.119       357.5
ss_cold               0.1     1.1182    1.2377    3.936       354.3
ss_cold               0.5     1.0888    1.2472    3.949       354.2
ff_hot_low            0.1     1.1303    1.2288    3.977       355.2
ff_hot_low            0.5     1.1267    1.2290    3.998       355.2
ss_cold_high          0.1     1.0916    1.2485    4.027       356.1
ss_cold_high          0.5     1.0608    1.2585    4.060       356.1
ss_hot                0.1     1.1218    1.2254    3.900       350.2
ss_hot                0.5     1.1180    1.2255    3.910       350.2
ff_cold               0.1     1.1065    1.2587    4.101       360.4
ff_cold               0.5     1.0858    1.2645    4.159       360.4
ss_cold_passive_fast  0.1     1.1176    1.2379    3.936       354.0
ss_cold_passive_fast  0.5     1.0880    1.2477    3.949       354.0
ff_hot_passive_slow   0.1     1.1048    1.2384    4.075       357.8
ff_hot_passive_slow   0.5     1.0979    1.2405    4.119       357.9
sf_cold               0.1     1.1303    1.2411    3.960       355.4
sf_cold               0.5     1.1170    1.2440    3.980       355.4
fs_hot                0.1     1.1237    1.2281    3.950       354.2
fs_hot                0.5     1.1103    1.2303    3.966       354.2
====================  ======  ========  ========  ==========  =======

The worst of each row is given in the following table with its margin. The
worst common-mode figures read up to 4.7 mV optimistic against the 20 ps run
of section 5.1 (1.0561 V and 1.2669 V there).

=====================  ===========================  ==========  ========  =========
Row                    Worst point                  Figure      Limit     Margin
=====================  ===========================  ==========  ========  =========
ring_vcm_low           ss_cold_high, 0.5 ns         1.0608 V    1.0 V     60.8 mV
ring_vcm_high          ff_cold, 0.5 ns              1.2645 V    1.4 V     135.5 mV
isupply_switching      ff_cold, 0.5 ns              4.159 mA    6 mA      1.841 mA
eye_height (stretch)   ss_hot, 0.1 ns               350.2 mV    200 mV    150.2 mV
=====================  ===========================  ==========  ========  =========

The spec check of that run, with the 22 prbs runs among its benches, took
1590 s, and the whole ``.ci/run`` took 45 min 44 s of wall time on two cores.
The 22 prbs runs took about 90 to 110 s each, two at a time.

7 Hand Checks
=============

``make prbs-hand`` runs after the whole sign-off in ``make test``. It runs
the bench once more at tt with 0.1 ns edges and 50 ohm at the far end
(``signoff sim ... --at far_ohm=50``), runs ``benches/predriver.sp`` on the
schematic netlist, and compares three figures of the whole run with a hand
figure each through ``benches/prbs.tcl hand``. It fails on a miss, on a
missing or garbled ``values.csv`` and on a failed run.

===========  =============================================================  =========
Check        Hand figure                                                    Tolerance
===========  =============================================================  =========
eye_100      2 Vod (50 || zdiff) / (100 || zdiff), from the dc and zdiff      5%
             benches at tt, Vod the mean of both data states
eye_50       the 100 ohm eye times (100 || 50 || zdiff) / (100 || 100 ||      5%
             zdiff), about two thirds
isupply      the dc bench's supply current plus the predriver's current       3%
             at one edge a UI times 64 edges over 127 UI
===========  =============================================================  =========

The far-end swing follows from the tail current, which sees 100 ohm in
parallel with the driver's own zdiff in the dc bench and 50 ohm in parallel
with zdiff when both ends of the line are terminated. The eye counts high
less low, twice the far-end voltage of one state, so it equals about the dc
bench's Vod. The predriver's current comes from a second simulation.
``benches/prbs.tcl`` moves the predriver's devices of the schematic netlist
onto their own 0 V source inside the block, and ``benches/predriver.sp``
switches the inputs at every UI and reads that source's mean current over
eight periods. PRBS7 has 64 edges in its 127 bits. The 3% tolerance is about
a third of the predriver's share of the sum, so a predriver charge halved or
doubled misses as well as the figure halved or doubled.

A C V f figure of the gates that the four chains drive, with the oxide of
the kit's toxo over the whole of every gate and the overlaps of its lov,
gives 0.959 mA at one edge a UI, 32% above the second simulation's 0.724 mA.
Each switch gate spends part of its swing in depletion, where it takes far
less than its oxide capacitance, so that figure overstates the gates'
charge, and the second simulation, which also holds the predriver's drains
and its crowbar current, stays under it. ``tests/prbs.test`` holds the
second simulation between it and the figure of the overlaps alone
(0.158 mA).

The following table gives the hand checks on the whole run of 80638ca, as
``benches/prbs.tcl hand`` of the next commit, which added the second
simulation, computed them from that run's ``values.csv`` and its 50 ohm run.
The hand step of 80638ca itself stopped on the two zdiff values of the dc
bench's data states.

===========  ===========  ===========  ========
Check        Simulated    Hand         Error
===========  ===========  ===========  ========
eye_100      356.5 mV     356.7 mV     -0.04%
eye_50       238.3 mV     238.4 mV     -0.03%
isupply      4.005 mA     4.032 mA     -0.66%
===========  ===========  ===========  ========

8 Tests
=======

``tests/prbs.test`` draws waveforms in the form of ``prbs.dat`` at test time
and holds the post script to them. A far end of +-175 mV with 0.5 ns edges
must open 350 mV, and copies delayed by 1.5 and 2.5 UI must open the same eye
at latencies of 1 and 2 UI. Two openings whose best phases swap places, and
common-mode dips and peaks at the pins and at the far end in both orders,
must give the same pick. An opening of 0.1 mV passes and one of zero fails,
as does a far end of the wrong sense. A run 1/64 UI short of the window
fails and one 1/64 UI past it passes, 126 bits fail and 127 pass, 3 bits of
lead-in fail and 4 pass. A serializer that repeats after 63 bits, one bit
flipped, a flat ``data``, missing, repeated or garbled settings, a missing
column, a short or nan line, a time that does not rise, empty waveforms and
a missing file each fail with their message. The hand checks are held just
inside and just past each tolerance, with the predriver's share missing,
halved and doubled, and fail on a missing row or file, a garbled value, two
values at one place and a 100 ohm run given for the 50 ohm run.
