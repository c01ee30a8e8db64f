.. ==============================================================================
.. layout.rst    Layout of lvds_tx and its matched arrays
.. ==============================================================================

=================
Layout of lvds_tx
=================

1 Scope
=======

This document describes the layout that ``layout/lvds_tx.tcl`` draws in Magic
from ``design/lvds_tx.sizes.tcl`` (``make layout``), with the matched arrays of
the current sources and the CMFB amplifier, their dummies, and the sizes that
the generator refuses. The floorplan keeps the fixed levels of the first cut.

2 Block
=======

The block holds, from the bottom, the vss rail, the tail mirror with the two
CMFB tail halves, the switch quad with half the predriver on either side, the
top source with the CMFB amplifier on its right, and the vdd rail. The sense
resistors and the Miller capacitor lie right of the amplifier. The outline is
still the fixed one of the first cut, which reserves a capacitor region for
50 units, so the arrays of section 3 fit inside it and the block's area did
not change. The figures of the block are given in the following table, from
the whole ``signoff run signoff/lvds_tx.toml`` named in README section 5.

===============================  =================
Figure                           Value
===============================  =================
Outline                          376.52 x 150.5 um
Area                             56666 um2
MOS devices placed by Magic      44
Dummies among them               12
Wiring capacitance (pex)         786 fF
===============================  =================

3 Matched Arrays
================

3.1 Rules
---------

Each matched group is drawn as rows of equal fingers. A row is a sequence of
islands, one Magic device for each run of fingers of one device, 0.34 um
apart, so that their ThickGateOx and pSD merge. Every row ends in a dummy
finger at both ends, of the width and length of the row's fingers. A dummy's
gate contact has no Via1, and its gate, source and drain are joined on
Metal1 and carried to the nearest tie row, vss for NMOS and vdd for PMOS, so
that the sign-off LVS drops it as a shorted dummy. Dummies are not in the
schematic.

Within a row the first island has its source column towards the next
island, and every later island begins with a source column, so the sources of
neighbouring islands face each other across each gap and the row's outer
columns are drains.

3.2 Groups
----------

The matched groups and their arrangement are given in the following table,
for the committed sizes. Fingers are given as width by length in um.

=================  =======================  ============  ============  ==========================================
Group              Devices                  Finger        Row           Arrangement, left to right
=================  =======================  ============  ============  ==========================================
Tail mirror        bias_diode, tail         10 by 0.7     44.98 um      dummy, 18 tail, diode, 18 tail, dummy
CMFB tail          ota_tail                 1 by 0.7      2 x 4.82 um   dummy, half, dummy in each row, the rows
                                                                        1.5 um beyond either end of the mirror
                                                                        and centred on its height
Top source         top                      10 by 0.4     43.70 um      dummy, 52 top, dummy
OTA input pair     ota_pair (sense, ref)    10 by 0.45    7.84 um       dummy, A, B B, A, dummy
OTA load           ota_load (diode, out)    0.86 by 0.4   7.54 um       dummy, A, B B, A, dummy
=================  =======================  ============  ============  ==========================================

The tail mirror is one row centred on the switch quad. With an odd diode
count the diode fingers sit at the centre and the tail fingers split evenly
about them. With an even diode count one tail finger sits at the centre
between the two halves of the diode. A row of even total has no centre, so
the engine gives an odd total. The CMFB tail, which mirrors the bias diode,
is drawn in two equal halves, one in a row of its own beyond each end of the
mirror's row and centred on its height, so that its centroid is the
diode's. The OTA input pair is one ABBA row with the sense side as A, and the
load above it is one ABBA row with the diode-connected side as A, both
centred on one vertical line. Each has two fingers a side.

3.3 Wiring
----------

The wiring of each array is given in the following table.

=================  ============================================================================
Group              Wiring
=================  ============================================================================
Tail mirror        Gates on the Metal2 ibias rail under the row, which runs from the ibias pin.
                   Sources on a Metal3 strap over the lower half of the row, joined to the vss
                   rail. Tail drains on a Metal3 strap over the upper half, which the nbot bar
                   takes up to the NMOS switches. Diode drains on Metal2 down to the ibias rail.
CMFB tail          Gates contacted above each half, fed by a Metal2 riser from the ibias rail
                   beside the outer dummy. Sources on Metal1 down to the tie row under the
                   mirror. Drains on a Metal2 to Metal4 stack, joined on Metal4 above the
                   mirror and carried to the corridor, where otail climbs on Metal3.
Top source         As in the first cut: drains on a lower Metal3 strap to the ptop bar, sources
                   on an upper strap to the vdd rail, gates on the lower Metal2 rail, vcmfb.
OTA input pair     Sense gates on the lower Metal2 rail, vcms. Reference gates on the upper
                   rail, vref. Sources on a Metal3 otail band over the lower half. In the upper
                   half an omirror band spans the row and a vcmfb band above it spans the
                   reference drains only.
OTA load           Gates on a Metal2 omirror rail under the row, to which the diode side's
                   drains come down. Sources on Metal2 up to the n-well tie row under the vdd
                   rail. The output side's drains come down on Metal3 to the pair's vcmfb band,
                   and a Metal3 line from the rail's end meets the omirror band over the outer
                   sense drain.
=================  ============================================================================

3.4 Figures
-----------

The figures below are drawn by ``make figures`` (``doc/layout_figures.py``,
KLayout Python) from the GDS that ``make layout`` writes from the committed
sizes. Each shows NWell, Activ, GatPoly, Cont and Metal1 in the window that
the generator writes for the array beside the GDS. Each PNG names its
generator in a text chunk.

.. figure:: figures/tail_mirror.png

   Tail mirror with the diode at its centre, and the CMFB tail halves at
   either end, each between its dummies.

.. figure:: figures/top.png

   Top source between its two dummies.

.. figure:: figures/ota.png

   OTA input pair (lower row) and OTA load (upper row), both ABBA.

4 Sizes That Are Refused
========================

Before it draws anything the generator checks the sizes file against the
arrays, and stops ``make layout`` with every fault that it finds, each naming
its device. No GDS is written then, and make prints the messages. The
refusals are given in the following table.

==================================================  ============================================================
Case                                                Message
==================================================  ============================================================
bias_diode and tail of another width or length      tail mirror: bias_diode finger_w 10.0 um differs from tail
                                                    finger_w 5.0 um, and the mirror is one array of equal fingers
Even total of diode and tail fingers                tail mirror: bias_diode 1 and tail 35 fingers make an even
                                                    row of 36, which has no centre for the diode
ota_tail of another length than the diode           ota_tail: l 1.0 um differs from the l 0.7 um of bias_diode,
                                                    which it mirrors
Odd ota_tail count                                  ota_tail: 3 fingers do not split into two equal halves about
                                                    the tail mirror
Odd or single OTA pair or load count                ota_load: 1 fingers a side do not make ABBA pairs, which need
                                                    an even count of two or more
Finger narrower than 0.66 um                        ota_tail: a finger of 0.5 um is narrower than the 0.66 um that
                                                    its strips and vias need, so it cannot be contacted
ota_tail finger wider than the tail's               ota_tail: a finger of 10.5 um is wider than the tail's 10.0 um,
                                                    so its halves cannot be centred on the mirror's row
==================================================  ============================================================

The drain of a CMFB tail finger leaves on a Metal2 to Metal4 stack 0.4 um
wide that runs 0.15 um inside each end of the diffusion. Below 0.66 um its
Metal2 and Metal3 fall under the least area of 0.144 um2 (M2.d, M3.d), and at
0.61 um the sign-off's DRC found both and LVS found the drains open, so
0.66 um is the least finger width for every device. A copy with ota_tail
and ota_load at 0.66 um passed the sign-off's DRC and LVS, run by hand
outside CI. The 0.5 um CMFB tail finger tried in the compensation study of
``doc/compensation.rst`` is refused by that rule. A Metal3 strap that finds
no room for Via2 over the strips of a device is an error of the generator
that names the device, where the first cut skipped the vias.

5 Checks
========

``tests/layout.test`` runs Magic on the committed sizes, which are drawn, and
on one sizes file for each case of section 4 except the length of ota_tail,
each the committed file with one entry replaced from
``tests/cases/layout``, including a finger of 0.655 um just under the least
width. Each must write no GDS and print its message. A missing sizes file
must fail too. ``tests/arrays.test`` holds the same rules on the sizes table
in Tcl, including the length of ota_tail. The sign-off's DRC and LVS of the
whole run in README section 5 pass on the layout, with the dummies dropped.

Not checked yet. The distance between the centroids of each group is not
measured on the GDS, and the gain of the arrays over the first placement
under a gradient is not simulated. Both stay open in the pending row
alavex:layout:common_centroid.
