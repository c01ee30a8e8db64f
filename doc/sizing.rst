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
writes to ``design/lvds_tx.sizes.tcl``. No size of lvds_tx is chosen by hand.

2 Flow
======

The size command first runs the targets check of ``make check`` and stops
when a target or its margin falls outside a row. It then computes six steps
in the order below, because each needs the one before, and writes the sizes
file. Its first line names the generator and its input.

1. Sense resistors, whose value sets the load that the tail current drives.
2. Tail with the bias diode, and the top source.
3. PMOS and NMOS switches, from the headroom that the sources leave.
4. Predriver, from the gate load of the switches.
5. CMFB amplifier, from the top source's current density and the loop gain.
6. Miller compensation, from the phase margin of the loop model.

The tail's finger count is computed with the tail at the drain voltage it has
at tt. That voltage depends on the NMOS switch's drop, so the first three
steps run again until the drop at tt moves by less than 1 mV. Last, the pole
that the sense resistors make at the OTA input is checked against the fastest
loop of the model.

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
pole_ratio             10       least OTA input pole over the fastest unity-gain frequency
gate_edge_ps           150 ps   strong edge into a switch gate at tt
gate_cross             0.3      PMOS gates cross below 0.3 vdd, NMOS gates above 0.7 vdd
fanout                 4        first stage over the wider last stage
pair_gm_id             15 /V    least gm/ID of the OTA input pair, moderate to weak inversion
miller_unit_um         25.6 um  side of a Miller unit
zero_ratio             10       least Miller zero over the unity-gain frequency without a
                                nulling resistor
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
drain voltage at tt, rounded to the nearest count. The layout draws the
mirror as one row with the diode at its centre, which needs an odd total of
diode and tail fingers, so a count that leaves an even row is raised to the
next and the engine says so in a note beginning with centroid. Of the
candidates, the least gate area wins.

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

5.6 CMFB Amplifier
------------------

The OTA's PMOS load is the same device type as the top source at the same
length and current density, so that the OTA's output rests at the top's gate
voltage with little systematic offset. It is two fingers a side of the
narrowest characterised width, the fewest that an ABBA array can centre,
since two single fingers lie a finger pitch apart. That sets the OTA's
current at twice the load's. The OTA tail mirrors the bias diode at the
diode's length, in the finger width and even count, drawn as two halves
about the mirror, whose current at tt comes nearest that. The input pair is
drawn in the widest fingers, in an even count of two or more a side, which
the layout draws in ABBA pairs. Of the lengths and counts whose gm/ID stays
at pair_gm_id or above at every corner, with the OTA tail in saturation
under the pair at vref, the least area whose loop gain at 1 Hz meets the
loop_gain row plus its margin at every corner and line value wins. The last
step checks every count against the rules of the arrays in
``alavex/sizes.tcl`` and fails on any that breaks one.

5.7 Compensation
----------------

The loop is a nodal model of the terminated driver in the bench's data state,
solved in complex arithmetic at each frequency. It holds the transconductance,
output conductance and gate capacitance of every device from the tables at
its operating point, the OTA with its mirror, the top source, the on and off
switches, the tail, the sense resistors with the OTA's input capacitance on
vcms, the Miller capacitor from the passive table of the corner, the pin
capacitance, the 100 ohm load and at line 1 the lumped line with its far-end
load. The return ratio is taken at the OTA input's transconductance, with its
gate capacitance left on vcms. The gain is read at 1 Hz, the unity-gain
frequency at the first 0 dB crossing and the phase margin there. The device
junction capacitances are not in the model.

The Miller capacitor is the fewest units that meet the phase_margin row plus
its margin at line 1, ss, 3.6 V, -40 C with both the wcs and the bcs
passives, found by doubling and halving, and then one more unit at a time
until every limits corner at both line values meets it too. The engine then
requires that a tenth of Cc leaves the phase margin below the row at the
sizing point, so that the cc_tenth fault is caught, and that the Miller
zero, gm_top / Cc, lies zero_ratio above the unity-gain frequency, in which
case the nulling resistor of 1/gm_top is left out.

6 Result
========

The following table gives the sizes that ``make sizes`` writes from the
committed targets and the tables of ``make tables``, beside those of the
hand-written sizes that they replace, whose CMFB amplifier and Miller
capacitor were closed by hand with the loop bench. Each MOS entry is fingers times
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
ota_tail       1 x 1 by 1.0                 2 x 1 by 0.7
ota_pair       2 x 10 by 1.0                2 x 10 by 0.45
ota_load       1 x 0.86 by 0.5              2 x 0.86 by 0.4
miller         2 units of 25.6 um           3 units of 25.6 um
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
ota load       two fingers a side at the top's 6.84 uA/um, ota tail in two
               halves, 23.30 uA at tt, 0.9% from twice the load
ota pair       least gm/ID 16.5, least loop gain 61.8 dB at fs_hot, line 0
miller         least phase margin 71.8 deg at ss, 3.6 V, -40 C, line 1, bcs,
               17.4 deg with a tenth of Cc at ss, 3.6 V, -40 C, line 1, wcs
nulling        1/gm_top is 54.9 ohm and left out, the zero at 890 MHz is 45
               times the 19.9 MHz loop at ss, 3.6 V, -40 C, line 1, wcs
pole           OTA input 531 MHz, 22.1 times the fastest loop, 24.0 MHz at ss,
               3.6 V, -40 C, line 1, bcs
=============  ==================================================================

The slow and hot corner, not the slow and cold one, binds both sources,
because the hv devices need more overdrive for the same current when hot,
where their mobility is lower. The tail's nearest count, 36, already leaves
an odd row of 37 with the diode, so the centroid rule moved no output-stage
size.

The finger counts that the arrays need changed the CMFB amplifier, as the
following table gives. The OTA load went from one finger a side to two,
because two single fingers can never share a centroid. At the same density
that doubled the OTA's current, so the OTA tail, which must now be even, went
from one 1 um finger at 11.65 uA to two at 23.30 uA. The pair's gm/ID fell
from 18.7 to 16.5 at the higher current and stayed above pair_gm_id at the
same size. The larger OTA transconductance raised the loop's unity-gain
frequency, so the compensation step took a third Miller unit.

=============  =======================  =======================  ================================
Device         Before the arrays        With the arrays          Reason
=============  =======================  =======================  ================================
ota_load       1 x 0.86 by 0.4 a side   2 x 0.86 by 0.4 a side   ABBA needs two fingers a side
ota_tail       1 x 1 by 0.7, 11.65 uA   2 x 1 by 0.7, 23.30 uA   two equal halves, twice the load
miller         2 units, 1.97 pF         3 units, 2.96 pF         phase margin with the faster OTA
=============  =======================  =======================  ================================

7 Checks
========

``tests/engine.test`` holds the engine's own rules. It runs the engine on
the committed targets and compares the tail current at tt with the target
Vod over 100 ohm in parallel with 2 Rs, Rs taken by hand from the kit's rhigh
parameters, within half a finger plus 1%. It compares the top source's
overdrive, vgs less vth from the table, with the square law 2/(gm/ID) at tt
within 20%. It fails a target Vod just past the vod row before any size is
written, a tail or top share that no width and length meets with the device
and corner named, a sense error above its most at the corner that loses
most, a pair gm/ID that no length and count reaches, and a phase margin that
50 Miller units do not reach, with the point named. A target Vod of 345 mV,
whose nearest tail count is 35, gives 36 with the centroid note, and the
committed run gives an even OTA tail and two load fingers a side.
``tests/arrays.test`` holds the committed sizes file to the rules of the
arrays and fails a case just past each: an odd and a single OTA tail, one
and three load fingers a side, three pair fingers a side, a tail one finger
short of an odd row, a tail of another finger width and an OTA tail of
another length than the diode. Two limits files that
hold tt and ss_hot in both orders give the same sizes and the same worst
corner, and the committed sizes file is byte for byte what the engine
writes.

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
                       pins in series with the zdiff source, the pin
                       capacitance of the targets, and the lumped line behind a
                       series resistance on each conductor, with 100 ohm across
                       its far ends
lvds_tx_cut.spice      the netlist with the OTA input gate moved off vcms onto
                       Tian's probe, as the loop bench cuts it
proof_MOS_RES_CAP.sp   one deck per corner triple, loading cornerMOShv,
                       cornerRES and cornerCAP once each
proof.control          sources each deck and, at each of its points, sets the
                       supply, temperature and line with ``alter`` and
                       ``set temp``, runs the operating point, both injections
                       of Tian's probe and the zdiff sweep, and prints
                       ``point ID FIGURE = VALUE``
predicted.csv          one row per point and passive corner
=====================  =========================================================

Each point takes the resistor and capacitor corner of the limits corners that
share its process, supply and temperature. At ss, 3.0 V, -40 C and at ff,
3.6 V, 125 C two limits corners do, so those points run at both, which makes
30 rows from the 26 points and five decks. The other typical points take typ.
The line is switched by the series resistance, 1 mohm at line 1 and 1 Tohm at
line 0. At line 1 the far-end 100 ohm lies across the pins at 1 kHz, so the
zdiff figure takes both terminations out, Z = 1 / (1 / (1/Iac - 100) - 1/100),
computed in ngspice.

The engine predicts the tail current from the diode's gate voltage at that
corner and the tail's own drain voltage, nbot. nbot is the low pin less the
NMOS switch's drop, and the low pin follows from the common mode and Vod
across 100 ohm, or 50 ohm at line 1, in parallel with 2 Rs of that passive
corner. The common mode is vref moved by the OTA's systematic offset, the
gate voltage of its PMOS load less that of the top source, over the OTA's
gain from the tables. The loop gain, unity-gain frequency and phase margin
come from the loop model of section 5.7 with the passives of that corner,
zdiff from the same network with the loop closed and a current into the
pins without the load, and the supply current from the top, reference and
OTA currents. ``alavex/proof.tcl`` compares each figure with the tolerance of
the locked file (itail 5%, vcm 20 mV, gain 3 dB, UGF 20%, PM 5 deg, zdiff
20%) and prints the supply current with its error, bound by no tolerance. A
miss listed in ``signoff/pending`` as alavex:miss:proof_POINT_FIGURE is
printed and passes, an unlisted miss fails, and a listed row whose figure
passes or that names no point fails.

On the sizes of section 6, ``make proof`` passed at all 30 rows for each of
the six figures. The worst error of each figure is given in the following
table. The model leaves out the junction capacitances, so it reads the phase
margin high, by up to 4.1 deg.

==============  ====================================  ==========  ==========
Figure          Worst point                           Error       Tolerance
==============  ====================================  ==========  ==========
itail_ma        typical_3.6v_27c_line0_typ            +0.064%     5%
vcm_v           fast_hot_3.6v_125c_line0_bcs          -0.26 mV    20 mV
gain_db         typical_3.6v_125c_line1_typ           +0.26 dB    3 dB
ugf_mhz         typical_3.3v_-40c_line0_typ           +6.3%       20%
pm_deg          slow_cold_3.0v_-40c_line0_bcs         +4.1 deg    5 deg
zdiff_ohm       typical_3.6v_125c_line1_typ           +2.1%       20%
isupply_ma      typical_3.6v_27c_line0_typ            +0.064%     none
==============  ====================================  ==========  ==========

``make proof`` took 26.3 s under ``taskset -c 0,1`` on commit cb9b7a6.

``tests/predict.test`` compares the predicted tail current at tt, 3.3 V,
27 C with the mirror ratio times the reference current, moved by the tail's
gds/ID over the difference between its drain voltage and the diode's, within
0.5%. It also requires the prediction to differ from the bare mirror ratio by
more than 0.5%, which a prediction read at the diode's drain voltage would
not. It runs the bench's zdiff lines on a stand-in driver that is a resistor
across the pins: one of the predicted 5 kohm passes at line 0 and at line 1,
and one of half that fails at both.
