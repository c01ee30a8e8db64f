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
Maximum step      35 ps                       deck, ``step_ps`` (section 5)
trtol             1                           deck, ``trtol`` through ``xtrtol``
Line              0.85 pF, 5 nH, 0.85 pF      deck, on each conductor
Near end          100 ohm across the pins     deck
Far end           100 ohm across farp, farn   deck, ``far_ohm``, 50 only in section 8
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

The reset is drawn active low, ``reset_n``, and inverted past its bridge.
Up to e26bf28 it was drawn active high, and at every -40 C corner on the
extracted block the operating point failed in dynamic gmin stepping, true
gmin stepping and source stepping, after which ngspice fell back to its
transient operating point. Replacing the ``data_n`` bridge by a source at
vdd, or drawing the reset active low, let dynamic gmin stepping converge,
while nodesets on the bridges and the predriver, and even on every node of
the block from a converged point, did not. The likely cause is that Newton's
first guess and source stepping put the analog reset node near 0 V, where an
active-high reset reads as released, so the start logic let ``data_n`` fall
in those iterations while the converged point holds it high.

The following table gives the start of one run at ss_cold_high with 0.5 ns
edges, up to 2 ns, on the extracted block, with the two decks run alone and
at once on two idle cores.

=====================  ==============================================  ======
Deck                   Operating point                                 Time
=====================  ==============================================  ======
e26bf28                gmin and source stepping fail, transient op      16.2 s
17181dd                dynamic gmin stepping completes                  4.8 s
=====================  ==============================================  ======

The figures over the pattern window do not move, as the 16 bits of lead-in
hid the start (vcm_min 1.06078 V and vcm_max 1.25846 V in both, at 50 ps).
``make prbs-runs`` (section 7) reads every run's log of the whole sign-off
and fails on "Note: Transient op started" or "Warning: source stepping
failed".

5 Maximum Step and Resolution
=============================

5.1 Tolerance of the Transient
------------------------------

ngspice cuts the transient's trtol from 7 to 1 in a deck with XSPICE
devices ("Reducing trtol to 1 for xspice 'A' devices"), and ``.options
trtol`` does not move it. The deck sets it through the control variable
``xtrtol`` from the parameter ``trtol``, and the run's log then says
"Override trtol to N". Every run of the bench up to e26bf28 ran at trtol 1.

5.2 Study
---------

The following table gives the reference figures, at trtol 1 and 5 ps, at
the ring rows' points of least margin, ss_cold_high and ff_cold at both
edges. The runs are ``signoff sim`` runs of the bench of 17181dd
(``--at step_ps=... --at trtol=...``) on the extracted block of e26bf28,
seven at once on seven cores, and each time runs from the writing of the
run's deck to its post script's output.

============  ====  ========  ========  ==========  =======  ======
Corner        Edge  vcm_min   vcm_max   isupply     eye      Time
              ns    V         V         mA          mV       s
============  ====  ========  ========  ==========  =======  ======
ss_cold_high  0.1   1.0865    1.2529    4.0270      356.12   577
ss_cold_high  0.5   1.0548    1.2631    4.0593      356.07   577
ff_cold       0.1   1.1050    1.2616    4.1006      360.42   557
ff_cold       0.5   1.0824    1.2683    4.1579      360.41   554
============  ====  ========  ========  ==========  =======  ======

The following table gives each figure's error against that reference at
trtol 1 and 7 and at 10, 20 and 50 ps, from the same runs, and at 30 and
35 ps, from runs of the same bench three at once on three cores.

============  ====  =====  ====  ========  ========  ========  ========  ======
Corner        Edge  trtol  Step  vcm_min   vcm_max   isupply   eye       Time
              ns           ps    mV        mV        uA        mV        s
============  ====  =====  ====  ========  ========  ========  ========  ======
ss_cold_high  0.1   1      10    +0.35     +0.06     +0.09     +0.000    302
ss_cold_high  0.1   1      20    +1.01     +0.63     +0.01     -0.001    204
ss_cold_high  0.1   1      30    +3.14     -1.93     +0.07     -0.001    219
ss_cold_high  0.1   1      35    +4.85     -3.07     +0.08     +0.000    200
ss_cold_high  0.1   1      50    +5.08     -4.32     +0.09     +0.000    179
ss_cold_high  0.1   7      10    +0.74     +0.02     +0.13     +0.000    303
ss_cold_high  0.1   7      20    +3.37     -0.48     +0.49     +0.000    195
ss_cold_high  0.1   7      30    +8.44     -4.03     +0.68     +0.000    189
ss_cold_high  0.1   7      50    +6.85     -4.79     +0.59     -0.005    110
ss_cold_high  0.5   1      10    +0.35     +0.06     +0.08     -0.001    305
ss_cold_high  0.5   1      20    +1.32     -0.53     +0.42     -0.001    212
ss_cold_high  0.5   1      30    +4.24     -1.68     +0.56     -0.002    199
ss_cold_high  0.5   1      35    +5.32     -3.32     +0.59     -0.002    196
ss_cold_high  0.5   1      50    +6.02     -4.60     +0.78     -0.002    187
ss_cold_high  0.5   7      10    +0.47     +0.05     +0.08     -0.001    351
ss_cold_high  0.5   7      20    +2.60     -1.51     +0.46     -0.001    209
ss_cold_high  0.5   7      30    +9.54     -5.85     +1.14     +0.000    166
ss_cold_high  0.5   7      50    +14.32    -9.44     +2.83     -0.002    116
ff_cold       0.1   1      10    +0.49     -0.08     +0.18     +0.001    369
ff_cold       0.1   1      20    +1.45     -0.38     -0.03     +0.002    252
ff_cold       0.1   1      30    +1.47     -1.31     +0.01     -0.001    216
ff_cold       0.1   1      35    +1.47     -2.87     +0.05     -0.014    199
ff_cold       0.1   1      50    +1.47     -2.89     +0.09     -0.015    156
ff_cold       0.1   7      10    +0.57     -0.18     +0.21     +0.001    355
ff_cold       0.1   7      20    +3.07     -1.53     +0.80     +0.002    201
ff_cold       0.1   7      30    +4.06     -2.85     +1.27     -0.001    173
ff_cold       0.1   7      50    +5.17     -2.13     +1.23     -0.020    113
ff_cold       0.5   1      10    +0.44     -0.29     +0.11     +0.001    369
ff_cold       0.5   1      20    +1.41     -1.46     +0.43     +0.001    240
ff_cold       0.5   1      30    +3.30     -3.07     +0.64     -0.003    235
ff_cold       0.5   1      35    +3.34     -4.41     +0.77     -0.005    231
ff_cold       0.5   1      50    +3.36     -3.86     +1.03     -0.012    166
ff_cold       0.5   7      10    +0.99     -0.25     +0.11     +0.001    394
ff_cold       0.5   7      20    +4.18     -2.63     +0.65     +0.002    210
ff_cold       0.5   7      30    +6.79     -6.20     +1.72     -0.001    204
ff_cold       0.5   7      50    +9.23     -6.58     +3.79     -0.005    110
============  ====  =====  ====  ========  ========  ========  ========  ======

The following table gives the largest error of each setting over the four
points.

=====  ====  ========  ========  ========  ========
trtol  Step  vcm_min   vcm_max   isupply   eye
       ps    mV        mV        uA        mV
=====  ====  ========  ========  ========  ========
1      10    0.49      0.29      0.18      0.001
1      20    1.45      1.46      0.43      0.002
1      30    4.24      3.07      0.64      0.003
1      35    5.32      4.41      0.77      0.014
1      50    6.02      4.60      1.03      0.015
7      10    0.99      0.25      0.21      0.001
7      20    4.18      2.63      0.80      0.002
7      30    9.54      6.20      1.72      0.001
7      50    14.32     9.44      3.79      0.020
=====  ====  ========  ========  ========  ========

A larger step reads both common-mode extremes optimistic, the least higher
and the greatest lower, because it steps over the peaks of the spikes at
the edges. trtol 7 lets ngspice take longer steps inside the maximum and
reads them further off at the same maximum step. The supply current moves by
under 4 uA and the eye by under 0.02 mV in every setting.

5.3 Choice
----------

The bench ran at trtol 1 and 50 ps up to e26bf28. The times of the study ran
under different loads, and the cold points gain from the new start while
the others do not, so the following table gives the time of each setting
at tt with 0.5 ns edges and at fs_hot with 0.1 ns edges, one corner at a
time with its six runs started at once on six cores, one core each.

=====  ====  ========  ==========  ======  =============
trtol  Step  tt, 0.5   fs_hot,     Sum     Against 1 at
       ps    ns        0.1 ns              50 ps
=====  ====  ========  ==========  ======  =============
1      50    177 s     148 s       325 s   1.00
1      35    193 s     153 s       346 s   1.06
1      30    188 s     187 s       375 s   1.15
1      20    280 s     234 s       514 s   1.58
7      30    164 s     144 s       308 s   0.95
7      20    277 s     221 s       498 s   1.53
=====  ====  ========  ==========  ======  =============

The settings faster than trtol 1 at 50 ps, trtol 7 at 30 and at 50 ps, read
vcm_min up to 9.54 mV and 14.32 mV off against 6.02 mV, so none is faster at
no larger error. The bench therefore takes the most accurate setting at the
time that it took before, trtol 1 at 35 ps (``trtol`` and ``step_ps`` in
``benches/prbs.sp``). It costs 6% more than 50 ps at those two points, and
the start of section 4 gives back about 11 s of each of the ten cold runs.
Its largest errors, 5.32 mV on vcm_min and 4.41 mV on vcm_max, lie under
those of 50 ps on every figure. trtol 1 at 30 ps and at 20 ps read the
extremes within 4.24 mV and 1.46 mV, for 15% and 58% more time.

At ss_cold_high with 0.5 ns edges alone, the seven runs of the following
table, started at once on seven cores, one core each, give the bench's own
cost at a cold point, where the start of e26bf28 fell back.

========  =====  ====  ===========================  ======
Bench     trtol  Step  Operating point              Time
                 ps                                 s
========  =====  ====  ===========================  ======
e26bf28   1      50    transient fallback           198
17181dd   1      50    dynamic gmin stepping        188
17181dd   1      20    dynamic gmin stepping        205
17181dd   7      20    dynamic gmin stepping        217
17181dd   7      50    dynamic gmin stepping        118
17181dd   1      10    dynamic gmin stepping        332
17181dd   7      10    dynamic gmin stepping        330
========  =====  ====  ===========================  ======

5.4 Resolution
--------------

The bench's resolution is the largest error of its setting over the four
points of the study, as the following table gives. Each reading lies on the
optimistic side of the true figure by up to that much.

==============  ==========  ===================
Figure          Resolution  Row
==============  ==========  ===================
vcm_min_v       5.32 mV     ring_vcm_low
vcm_max_v       4.41 mV     ring_vcm_high
isupply_ma      0.77 uA     isupply_switching
eye_height_mv   0.014 mV    eye_height
==============  ==========  ===================

The post script prints every figure and judges no row. ``make prbs-runs``
reads the whole run's ``values.csv`` after the sign-off and fails, naming
the point, where a reading of ring_vcm_low or ring_vcm_high stands closer to
its limit than four times the resolution of its figure (21.3 mV and
17.6 mV). It judges the step, not the row, and such a miss means that the
study must be run again at the new margins. The resolutions are held in
``benches/prbs.tcl``.

6 Results of the Whole Run
==========================

The following table gives the figures of the whole ``signoff run`` of
ab997ce under ``taskset -c 4,5``, at trtol 1 and 35 ps on the extracted
block. Every binding row is met at every point, and the run ended SIGNOFF
PASS. Every one of the 22 runs started from an operating point.

====================  ======  ========  ========  ==========  =======
Corner                Edge    vcm_min   vcm_max   isupply     eye
                      ns      V         V         mA          mV
====================  ======  ========  ========  ==========  =======
tt                    0.1     1.1101    1.2413    4.005       356.5
tt                    0.5     1.0896    1.2468    4.032       356.5
ff_hot                0.1     1.1038    1.2398    4.075       357.6
ff_hot                0.5     1.0972    1.2424    4.119       357.6
ss_cold               0.1     1.1157    1.2386    3.936       354.3
ss_cold               0.5     1.0875    1.2483    3.948       354.2
ff_hot_low            0.1     1.1303    1.2296    3.977       355.2
ff_hot_low            0.5     1.1268    1.2294    3.998       355.3
ss_cold_high          0.1     1.0913    1.2498    4.027       356.1
ss_cold_high          0.5     1.0601    1.2597    4.060       356.1
ss_hot                0.1     1.1198    1.2272    3.900       350.2
ss_hot                0.5     1.1156    1.2278    3.910       350.2
ff_cold               0.1     1.1065    1.2587    4.101       360.4
ff_cold               0.5     1.0858    1.2639    4.159       360.4
ss_cold_passive_fast  0.1     1.1157    1.2392    3.936       354.0
ss_cold_passive_fast  0.5     1.0878    1.2489    3.948       354.0
ff_hot_passive_slow   0.1     1.1048    1.2392    4.075       357.9
ff_hot_passive_slow   0.5     1.0981    1.2418    4.119       357.9
sf_cold               0.1     1.1303    1.2417    3.960       355.4
sf_cold               0.5     1.1174    1.2447    3.979       355.4
fs_hot                0.1     1.1221    1.2290    3.950       354.2
fs_hot                0.5     1.1086    1.2314    3.965       354.2
====================  ======  ========  ========  ==========  =======

The worst of each row is given in the following table with its margin,
beside the worst of the whole run of 80638ca, the first with the bench, at
trtol 1 and 50 ps. At 35 ps the worst of ring_vcm_low reads 0.7 mV lower and
that of ring_vcm_high 0.6 mV lower, both inside the resolution of section
5.4.

=====================  ======================  ==========  ========  =========  ==========
Row                    Worst point             ab997ce     Limit     Margin     80638ca
=====================  ======================  ==========  ========  =========  ==========
ring_vcm_low           ss_cold_high, 0.5 ns    1.0601 V    1.0 V     60.1 mV    1.0608 V
ring_vcm_high          ff_cold, 0.5 ns         1.2639 V    1.4 V     136.1 mV   1.2645 V
isupply_switching      ff_cold, 0.5 ns         4.159 mA    6 mA      1.841 mA   4.159 mA
eye_height (stretch)   ss_hot, 0.1 ns          350.2 mV    200 mV    150.2 mV   350.2 mV
=====================  ======================  ==========  ========  =========  ==========

``make prbs-runs`` on that run found 22 of 22 runs started from an operating
point and 44 of 44 ring readings further from their rows than four times
the resolution. On the whole run of e26bf28, made at the same time under
``taskset -c 2,3``, its start check named the 10 runs at the five -40 C
corners, each with "Note: Transient op started" and "Warning: source
stepping failed".

The following table gives the times of the two runs, side by side on the
same machine. The spec check holds the dc, zdiff, zcm, zse and loop benches
and the Monte Carlo rows besides the 22 prbs runs, and the prbs times are
the sums of each run's own time, two at a time.

========================  =========  =========  =====
Time                      e26bf28    ab997ce    Ratio
========================  =========  =========  =====
spec check                2651 s     2644 s     1.00
prbs runs, all 22         3955 s     3925 s     0.99
prbs runs, 10 at -40 C    1989 s     1855 s     0.93
prbs runs, other 12       1966 s     2070 s     1.05
========================  =========  =========  =====

7 Checks of the Runs
====================

``make prbs-runs`` runs after the whole sign-off in ``make test`` and makes
the two checks of the following table on that run's files. Each runs
whatever the other returns, and each prints one line for each miss and a
summary.

======================================  ==================================================  ========================================
Command                                 Fails where                                         Input
======================================  ==================================================  ========================================
``benches/prbs.tcl start FOLDER``       a run's log holds "Note: Transient op started" or   ``build/signoff/lvds_tx/spec/prbs``, every
                                        "Warning: source stepping failed", or no finished   point's ``run.log``
                                        transient ("No. of Data Rows"), or a point has no
                                        log
``benches/prbs.tcl step VALUES``        a reading of ring_vcm_low or ring_vcm_high stands   ``build/signoff/lvds_tx/spec/values.csv``
                                        closer to its limit than four times the             and the limits of
                                        resolution (section 5.4), or a row lacks one of     ``signoff/lvds_tx.limits.toml``
                                        its 22 points
======================================  ==================================================  ========================================

Both fail on a missing or garbled file. Neither judges a row of the
specification, which the sign-off alone does.

8 Hand Checks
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

9 Tests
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

The checks of the runs are held to two logs of ``tests/fixtures``, those of
one run at ss_cold_high with 0.5 ns edges before and after the active-low
reset, each with its table of node voltages cut out. The first must fail
with both lines named and the second pass. A log with the failed source
stepping alone, one cut before the transient's end, a point without a log
and a folder without runs each fail. The step check is held to a
``values.csv`` drawn at test time with both rows at the 22 points. A margin
0.1 mV under four resolutions fails and one 0.1 mV over passes, in each
row, as does a reading past its row. A missing point, two readings at one
point, a nan reading and a missing file each fail.
