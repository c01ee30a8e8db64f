.. ==============================================================================
.. compensation.rst    CMFB loop compensation of lvds_tx and its attempts
.. ==============================================================================

==========================
CMFB Loop Compensation
==========================

1 Scope
=======

This document records how the phase margin of the common-mode feedback (CMFB)
loop of lvds_tx was closed at every corner, at both line values and under
mismatch. It gives the loop, the design targets, each attempt with its sizes
and worst phase margin, and the mechanism behind the first cut's low margin.

2 Loop and Measurement
======================

The loop runs from vcms through the five-transistor OTA to vcmfb, through the
top PMOS source to ptop, through the on switches to the pins, and back through
the two sense resistors to vcms. The Miller capacitor joins vcmfb and ptop.

The loop bench ``benches/loop.tcl`` cuts the gate of the OTA input device off
vcms in the netlist that signoff extracts, and inserts Tian's double-injection
probe there. A voltage injection gives Tv and a current injection gives Ti,
and T = (Tv Ti - 1) / (Tv + Ti + 2). The bench reads the gain at 1 Hz, the
first unity-gain frequency and the lesser phase margin of the first and the
last 0 dB crossing, in both data states. At line 0 the pins carry the 100 ohm
load alone. At line 1 each conductor is a pi section of 0.85 pF, 5 nH and
0.85 pF, with 100 ohm across the pins and 100 ohm across the far ends.

The probe was checked in three ways, all in ``make test``. On an ideal
two-pole loop whose cut gate draws current (``tests/cases/loop_known.spice``)
it reads the known return ratio within 0.05 dB, 0.5% and 0.2 deg, where a
voltage injection alone would read 6 dB high. At tt it agrees with the
closed-loop response to an AC source on vref within 10% in unity-gain
frequency and 3 deg in phase margin, and its gain at 1 Hz agrees with a
two-stage hand estimate from the operating point within 3 dB
(``tests/loop_cross.test``).

3 Design Targets
================

The phase-margin rows ask for at least 60 deg. The compensation was sized for
the targets in the following table, which leave room for the spread between
schematic, extraction and mismatch.

=====================================================  =============
Target                                                 Value
=====================================================  =============
Phase margin, 11 corners, line 0 and 1, extracted      at least 70 deg
Phase margin, 30 Monte Carlo samples at tt, line 1     at least 65 deg
Loop gain at 1 Hz, 11 corners, line 0 and 1            at least 60 dB
Miller capacitor                                       the fewest whole units that meet the margins
=====================================================  =============

The fewest units give the fastest loop that keeps the margin. A faster loop
corrects a common-mode step sooner, and a smaller capacitor couples less of a
jump of ptop onto the top gate while the switches change state.

4 Attempts
==========

Each attempt was run with ``signoff sim signoff/lvds_tx.toml loop``, which
runs the loop bench at the 11 corners at line 0 and 1 and 30 Monte Carlo
samples at tt, line 1. Attempts 1, 2, 4 and 5 ran on the netlist that signoff
extracts from the layout of that attempt's sizes. Attempt 3 ran with
``--schematic``, because the layout generator does not wire a 0.5 um OTA tail
finger (LVS reports otail open). The sizes not named in the table are those of
the first cut in ``design/lvds_tx.sizes.tcl``. The following table gives the
worst phase margin of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 16 16 18

   * - No.
     - Change from the first cut
     - Worst PM, line 0
     - Worst PM, line 1
     - Monte Carlo PM, line 1
     - UGF at the worst point
   * - 1
     - none (PMOS switch bulks on vdd, Cc 10 units of 25.6 um, 9.87 pF)
     - 62.9 deg, ss_cold_high
     - 41.6 deg, ss_cold_high
     - 63.4 to 66.3 deg
     - 13.6 MHz
   * - 2
     - Cc 20 units, 19.7 pF
     - 73.0 deg, ss_cold_high
     - 55.3 deg, ss_cold_high
     - 74.1 to 76.0 deg
     - 8.24 MHz
   * - 3
     - OTA tail finger 0.5 um instead of 1.0 um (schematic)
     - 72.1 deg, ss_cold_high
     - 53.1 deg, ss_cold_high
     - 71.6 to 75.0 deg
     - 9.59 MHz
   * - 4
     - PMOS switch bulks on ptop, Cc 10 units
     - 87.4 deg, ss_cold_passive_fast
     - 86.1 deg, ss_cold_passive_fast
     - 87.4 to 87.6 deg
     - 3.45 MHz
   * - 5
     - PMOS switch bulks on ptop, Cc 2 units of 25.6 um, 1.97 pF
     - 79.3 deg, ss_cold_passive_fast
     - 73.5 deg, ss_cold_passive_fast
     - 78.3 to 79.4 deg
     - 16.1 MHz

Attempt 5 is the design. It meets every target, with the loop gain at 1 Hz
between 73.4 and 77.4 dB and the unity-gain frequency between 6.4 and 16.1 MHz
over the corners. A larger Cc or a smaller OTA current (attempts 2 and 3)
lowers the unity-gain frequency but leaves ss_cold_high at line 1 below
60 deg. A nulling resistor was not tried, because the right-half-plane zero
that it moves lies at gm_top / Cc, which is 129 MHz for attempt 2 and 1.29 GHz
for attempt 5 with the top source's 15.9 mS at tt, and does not limit the
margin.

5 Mechanism
===========

With its bulk on vdd, the PMOS switch that is on sees about 1.7 V between
source and bulk. Its threshold rises, the switch saturates (its gm is ten times
its gds in the table below), and ptop becomes the low-impedance source of a
cascode.
The output node is left at high impedance behind it, with the pin and line
capacitance, and the Miller capacitor on ptop no longer splits the poles. The
line adds capacitance and its 50 ohm operating point lowers the output high
level further, which is why line 1 is the worst case. With the bulk on ptop the
threshold falls, the switch stays in triode, ptop follows the output, and the
Miller capacitor compensates the output node.

The following table gives the operating point of the on PMOS switch at ss,
3.6 V, -40 C with wcs passives and line 1, on the schematic, from
``tclsh doc/compensation_points.tcl``.

=============  ========  ========  ==============  ===============
Netlist        ptop (V)  outp (V)  switch gm (mS)  switch gds (mS)
=============  ========  ========  ==============  ===============
First cut      1.943     1.288     9.38            0.98
Attempt 5      1.523     1.288     5.30            9.79
=============  ========  ========  ==============  ===============

The top source gains 0.42 V of headroom from the lower ptop.

6 Layout
========

The two PMOS switches sit in their own n-well, tied to ptop by N+ ties at both
ends and between them, and kept 1.8 um or more from the predrivers' vdd wells
(NW.b1). The kit's DRC deck joins the two wells into one net through the
transistor diffusion, so it does not apply NW.b1 between them. The layout
generator requires the spacing instead, and the pending row
alavex:check:nw_b1 records it. The guard rings of the switch quad, not drawn
yet, must leave the switch well on ptop.

7 Planted Fault
===============

The fault cc_tenth scales the width and length of both Miller units by
1/sqrt(10), from 25.6 um to 8.095 um, which takes Cc from 1.974 pF to 0.199 pF.
It must fail the phase_margin row with LVS passing.

8 With the Engine's Sizes
=========================

The sizing engine now computes every size, the OTA and the Miller capacitor
with it, from a nodal model of the loop (``doc/sizing.rst`` section 5.7). It
came out at the two units of attempt 5, with the OTA's current at 11.65 uA
and its input pair at 0.45 um. In the whole run of README section 5, on the
engine's sizes, the worst phase margin is 74.2 deg at ss_cold_passive_fast,
line 1, the phase margin over 30 Monte Carlo samples at tt, line 1 is 79.4
to 80.7 deg, and the unity-gain frequency lies between 7.60 and 20.8 MHz. The
fault cc_tenth gives 26.6 deg at ss_cold, line 1.
