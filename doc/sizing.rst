.. ==============================================================================
.. sizing.rst    Sizing engine of lvds_tx and its rules
.. ==============================================================================

==================
Sizing Engine
==================

1 Scope
=======

This document describes how ``tclsh alavex/alavex.tcl size spec/lvds_tx.tcl``
(``make sizes``) computes the sizes of lvds_tx from the locked specification,
the design targets in ``spec/lvds_tx.tcl`` and the gm/ID and passive tables of
``make tables``. It gives the rules, each step and the sizes that the engine
writes to ``design/lvds_tx.sizes.tcl``. The CMFB amplifier and the Miller
capacitor are not computed yet. They are given in ``spec/lvds_tx.tcl`` with
the sizes with which the loop was closed, and the engine copies them.

2 Flow
======

The size command first runs the targets check of ``make check`` and stops
when a target or its margin falls outside a row. It then computes four steps
in the order below, because each needs the one before, and writes the sizes
file. Its first line names the generator and its input.

1. Sense resistors, whose value sets the load that the tail current drives.
2. Tail with the bias diode, and the top source.
3. PMOS and NMOS switches, from the headroom that the sources leave.
4. Predriver, from the gate load of the switches.

The tail's finger count is computed with the tail at the drain voltage it has
at tt. That voltage depends on the NMOS switch's drop, so the first three
steps run again until the drop at tt moves by less than 1 mV. Last, the pole
that the sense resistors make at the OTA input is checked against the loop's
unity-gain frequency.

Every device is searched over the finger widths and lengths that the tables
hold, at every corner of ``signoff/lvds_tx.limits.toml``. Where a step picks a
worst corner, it takes the least slack, and a tie goes to the corner first in
name order, so the order of the corners in the limits file never decides. A
step that no characterised width and length can meet is an error that names
the device and the corner.

3 Headroom
==========

The two paths of the output stage are taken at the ends of the vcm row, with
the largest Vod of the vod row, as the following table gives. With the line
on, the far-end load halves Vod, which moves the pins by a quarter of Vod.

==============================  ==========================================  ==================
Path                            Available                                   Shared by
==============================  ==========================================  ==================
lower, line 0                   vcm min - vod max / 2 = 0.8 V               NMOS switch, tail
lower, line 1                   vcm min - vod max / 4 = 0.9 V               NMOS switch, tail
upper, line 0                   vdd - vcm max - vod max / 2                 top, PMOS switch
upper, line 1                   vdd - vcm max - vod max / 4                 top, PMOS switch
==============================  ==========================================  ==================

4 Rules
=======

The rules in ``spec/lvds_tx.tcl`` are given in the following table.

=====================  =======  =====================================================================
Rule                   Value    Meaning
=====================  =======  =====================================================================
tail_share             0.5      share of the lower path for the tail's vdsat
top_share              0.25     share of the upper path for the top's vdsat
saturation_v           0.1 V    drain voltage above vdsat that a source keeps
early_v                10 V     least ID/gds of a source at any corner, at the typical common mode
switch_triode          0.3      most drop of an on switch over its own vdsat
sense_w_um             1 um     drawn width of a sense unit
sense_error_pct        0.25 %   share of the tail current that 2 Rs takes at typ, 27 C
sense_error_max_pct    1 %      most share at any corner
pole_ratio             10       least OTA input pole over loop_ugf_mhz
loop_ugf_mhz           16.1     highest CMFB unity-gain frequency of the closed loop
gate_edge_ps           150 ps   strong edge into a switch gate at tt
gate_cross             0.3      PMOS gates cross below 0.3 vdd, NMOS gates above 0.7 vdd
fanout                 4        first stage over the wider last stage
=====================  =======  =====================================================================

The PMOS switch is the weaker device of the upper path, so the top source
takes the smaller share of it. A switch whose drop nears its vdsat starts to
act as a cascode, and ptop then no longer follows the output, so the switches
are held to 0.3 of their vdsat.

5 Steps
=======

5.1 Sense Resistors
-------------------

2 Rs in parallel with the 100 ohm load takes the share load / (load + 2 Rs)
of the tail current. Rs is set for sense_error_pct at typ, 27 C from the
passive table, and the unit length is rounded up to the kit's 5 nm grid. The
share is then checked at the resistor corner and temperature of every limits
corner against sense_error_max_pct.

5.2 Tail and Bias Diode
-----------------------

The tail current is the target Vod over 100 ohm in parallel with 2 Rs. The
tail and the diode share one finger width and length, so the mirror ratio is
the ratio of finger counts. The diode has one to four fingers, which sets the
current density. For each length and diode count the engine reads, at every
corner, the vdsat at that density with the tail at its least allowed drain
voltage, and keeps the candidate when

* the vdsat fits tail_share of the lower path at every corner,
* ID/gds at the typical common mode is at least early_v at every corner, and
* three sigma of the mirror's current spread, times the target Vod, stays
  within the vod_mc margin.

The spread is the Pelgrom sum of the threshold, current factor and length
parameters of the kit's mismatch library for each finger, over the tail's and
the diode's fingers. The tail's finger count is the target current over the
tail's current per finger at the diode's gate voltage and the tail's own
drain voltage at tt. Of the candidates, the least gate area wins.

5.3 Top Source
--------------

The top carries the tail current. For each length the engine finds the
fewest fingers whose vdsat fits top_share of the upper path at every corner,
keeps those that meet early_v, and takes the least gate area.

5.4 Switches
------------

Each switch is drawn at the kit's least length in the widest fingers. At
every corner and at both line values, the drop that it may take is what the
source leaves of the path, less its vdsat and saturation_v, and at most
switch_triode of the switch's own vdsat at that bias. The NMOS switch has its
gate at vdd and its source and bulk below the low pin. The PMOS switch has its
gate at 0 and its bulk on ptop. The widest need over the corners and line
values sets the finger count, and the gate capacitance at that point is the
predriver's load.

5.5 Predriver
-------------

The predriver uses the widest characterised finger width below that of the
switches. In each last stage the strong device charges the switch gate in
gate_edge_ps at tt, with its drain current at mid supply. The weak device is
as wide as the crossing allows at the worst of tt, sf and fs, where the
strong over the weak drive must be at least (1 - gate_cross) / gate_cross, so
that two complementary edges cross below 0.3 vdd on the PMOS gates and above
0.7 vdd on the NMOS gates. The first stage is balanced at tt and drives the
wider last stage with the fanout rule.

6 Result
========

The following table gives the sizes that ``make sizes`` writes from the
committed targets and the tables of ``make tables``, beside those of the
hand-written first cut that they replace. Each MOS entry is fingers times
finger width by length, in um.

=============  ===========================  ===========================
Device         First cut                    Engine
=============  ===========================  ===========================
bias_diode     1 x 10 by 1.0                1 x 10 by 0.7
tail           35 x 10 by 1.0               36 x 10 by 0.7
top            60 x 10 by 0.5               52 x 10 by 0.4
switch_p       20 x 10 by 0.4               21 x 10 by 0.4
switch_n       10 x 10 by 0.45              4 x 10 by 0.45
sense          1 by 14.0                    1 by 13.39
pre_first_n    1 x 2 by 0.45                1 x 4 by 0.45
pre_first_p    1 x 4 by 0.4                 2 x 5 by 0.4
pre_pgate_n    4 x 5 by 0.45                4 x 5 by 0.45
pre_pgate_p    2 x 5 by 0.4                 3 x 5 by 0.4
pre_ngate_n    1 x 5 by 0.45                1 x 2 by 0.45
pre_ngate_p    6 x 5 by 0.4                 3 x 5 by 0.4
=============  ===========================  ===========================

The engine prints what set each size. The lines of that run are given in
the following table.

=============  ==================================================================
Step           Engine output
=============  ==================================================================
sense          Rs 19954 ohm at typ, 27 C, l 13.390 um, most current lost
               0.42% at ff_hot
target         itail 3.5088 mA for 350 mV across 99.75 ohm
tail           itail 3.5553 mA at tt, worst headroom ss_hot with 0.046 V
               left, 3 sigma of Vod 19.3 mV
top            worst headroom ss_hot with 0.001 V left
switch_n       widest need at ss_hot, line 1, drop 0.321 V, gate load 97 fF
switch_p       widest need at ss_hot, line 1, drop 0.223 V, gate load 388 fF
pgate          weak device at most 18.57 um, set at sf_cold
ngate          weak device at most 2.21 um, set at fs_hot
first stage    for 35.0 um of last stage
pole           OTA input 307 MHz, 19.0 times the loop UGF
=============  ==================================================================

The slow and hot corner, not the slow and cold one, binds both sources,
because the hv devices need more overdrive for the same current when hot,
where their mobility is lower. The bias diode now has the tail's 0.7 um
length while the given CMFB tail keeps 1.0 um, so the CMFB amplifier runs at
8.6 uA instead of 10 uA at tt (an ngspice operating point of the schematic
with ``benches/dc.sp``), until the engine sizes it. The same run gives a tail
current of 3.5525 mA against the engine's 3.5553 mA.

7 Checks
========

``tests/engine.test`` holds the engine's own rules. It runs the engine on
the committed targets and compares the tail current at tt with the target
Vod over 100 ohm in parallel with 2 Rs, Rs taken by hand from the kit's rhigh
parameters, within half a finger plus 1%. It compares the top source's
overdrive, vgs less vth from the table, with the square law 2/(gm/ID) at tt
within 20%. It fails a target Vod just past the vod row before any size is
written, a tail or top share that no width and length meets with the device
and corner named, and a sense error above its most at the corner that loses
most. Two limits files that hold tt and ss_hot in both orders give the same
sizes and the same worst corner.

8 Proof
=======

``make proof`` compares the engine's predictions of the committed sizes with
an ngspice run of the schematic netlist at the points of the locked
``sizing/proof.limits.toml``. ``tclsh alavex/alavex.tcl proof spec/lvds_tx.tcl``
writes the files in the following table into ``build/sizes``.

=====================  =========================================================
File                   Content
=====================  =========================================================
lvds_tx_proof.sp       the bench: ideal sources, inp high, 100 ohm across the
                       pins, and the lumped line behind a series resistance on
                       each conductor, with 100 ohm across its far ends
proof_MOS_RES_CAP.sp   one deck per corner triple, loading cornerMOShv,
                       cornerRES and cornerCAP once each
proof.control          sources each deck and runs the operating point of each
                       of its points with ``alter`` and ``set temp``, printing
                       ``point ID FIGURE = VALUE``
predicted.csv          one row per point and passive corner
=====================  =========================================================

Each point takes the resistor and capacitor corner of the limits corners that
share its process, supply and temperature. At ss, 3.0 V, -40 C and at ff,
3.6 V, 125 C two limits corners do, so those points run at both, which makes
30 rows from the 26 points and five decks. The other typical points take typ.
The line is switched by the series resistance, 1 mohm at line 1 and 1 Tohm at
line 0.

The engine predicts the tail current from the diode's gate voltage at that
corner and the tail's own drain voltage, nbot. nbot is the low pin less the
NMOS switch's drop, and the low pin follows from the common mode and Vod
across 100 ohm, or 50 ohm at line 1, in parallel with 2 Rs of that passive
corner. The common mode is vref moved by the OTA's systematic offset, the
gate voltage of its PMOS load less that of the top source, over the OTA's
gain from the tables. ``alavex/proof.tcl`` compares each figure with the
tolerance of the locked file, itail within 5% and vcm within 20 mV. A miss
listed in ``signoff/pending`` as alavex:miss:proof_POINT_FIGURE is printed
and passes, an unlisted miss fails, and a listed row whose figure passes or
that names no point fails.

On the sizes of section 6, ``make proof`` passed at all 30 rows. The worst
tail current error was +0.065% at typical_3.6v_27c_line0_typ and the worst
common-mode error 0.06 mV at fast_hot_3.0v_125c_line1_bcs. It took 11.6 s
under ``taskset -c 2,3``, of which the ngspice run of all five decks took
2.2 s.

``tests/predict.test`` compares the predicted tail current at tt, 3.3 V,
27 C with the mirror ratio times the reference current, moved by the tail's
gds/ID over the difference between its drain voltage and the diode's, within
0.5%. It also requires the prediction to differ from the bare mirror ratio by
more than 0.5%, which a prediction read at the diode's drain voltage would
not.
