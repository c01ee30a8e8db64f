.. ==============================================================================
.. layout.rst    Layout of lvds_tx and its matched arrays
.. ==============================================================================

=================
Layout of lvds_tx
=================

1 Scope
=======

This document describes the layout that ``layout/lvds_tx.tcl`` draws in Magic
from ``design/lvds_tx.sizes.tcl`` (``make layout``): the floorplan that it
computes from the sizes, the matched arrays of the current sources and the
CMFB amplifier with their dummies, the guard rings of the switch quad, the
sizes that the generator refuses, the variants of the design targets that
it was shown to draw, the checks that run on the drawn block, and the pins
of the LEF abstract that the same Magic run writes (``make lef``).

2 Floorplan
===========

2.1 Levels
----------

Every level of the block follows from the sizes and from spacings that the
script names beside their rule. The levels from the bottom are given in the
following table.

=======================  ==========================================================================
Level                    Set by
=======================  ==========================================================================
vss rail                 6 um of Metal3 for the loop current, at the bottom edge
Tail mirror              1.6 um above the rail, with its tie row 0.4 um below the rail's top
Tail tie row             2 um above the tallest finger of the mirror's row
otail route              Metal4, 1.5 um above the tail tie row
n band tie row           2 um above the tail tie row
n band                   1.8 um above its tie row, the NMOS switches and the predriver's NMOS,
                         with the NMOS switches' guard ring between the tie row and the band
Output and input tracks  above the n band, from the switch straps and the 4 um output tracks
p band                   2.5 um above the input tracks, or higher where the output tracks would
                         reach the straps of the PMOS switches
p band tie row           1.8 um above the p band, or 0.4 um above the guard ring of the switch
                         well where that is higher
ptop route               1 um above the p band tie row, 4 um of Metal3 to Metal5
Top array                the highest of the ptop route with 1 um to spare, 1.8 um of NW.b1 above
                         the switch well, and the height at which the CMFB pair below its right
                         end keeps its tie row 0.62 um from the predriver wells (NW.f1) and its
                         vcms line above the sense resistors
CMFB pair                its top 4 um above the top array's lower edge, so that the vref line
                         passes over the vcmfb line
vdd rail                 1.4 um above the top array, 5.1 um of Metal3
=======================  ==========================================================================

2.2 Regions
-----------

The regions from the left are given in the following table. The outline is
the vdd rail's top and the right edge of the last column of Miller units, so
no region is reserved beyond what the block holds.

=======================  ==========================================================================
Region                   Set by
=======================  ==========================================================================
Pins and spines          2 um pins at the left edge, then the vss and vdd spines on Metal1
Predriver, left          its four inverters, moved right where the tail mirror's row with the
                         CMFB tail halves, or the top array, would reach the spines
Switch quad              between the two predrivers, the centre line of the mirror and the top
Predriver, right         its four inverters
Corridor                 right of the right predriver, of the tail mirror's ibias rail and of the
                         CMFB pair, with otail on Metal3 and the vss spine on Metal2
Sense resistors          2.5 um right of the vss spine
Miller capacitor         3 um right of the resistors, in as many rows of units as fit between the
                         rails and as many columns as the units need
=======================  ==========================================================================

2.3 Block
---------

The figures of the committed block are given in the following table. The
outline, the device boxes and the count come from ``make figures`` on the GDS
of the sizes of ``doc/sizing.rst`` section 6 at commit ad9ea2a, and the area
and the wiring capacitance from the whole ``signoff run signoff/lvds_tx.toml``
in that commit's clean-clone ``.ci/run``. A device's box is the box of its Magic
cell, with the contacts and, for a PMOS, its n-well. By hand, a Miller unit's
box is its 25.6 um side with 0.6 um of Metal5 round it, 26.8 um squared or
718.2 um2, and the three units give the 2154.7 um2 of the table.

===============================  ===========================================
Figure                           Value
===============================  ===========================================
Outline                          157.72 x 86.48 um
Area                             13657 um2, 24.1% of the first cut's 56666 um2
Device boxes, MOS                1918.0 um2 (NMOS 789.6, PMOS 1128.4)
Device boxes, sense resistors    40.9 um2
Device boxes, Miller units       2154.7 um2
Device boxes in all              4113.6 um2, 30.1% of the area
MOS devices placed by Magic      44, of which 12 are dummies
Wiring capacitance (pex)         751 fF
===============================  ===========================================

.. figure:: figures/block.png

   The block with NWell, Activ, GatPoly, Metal3 and the MIM layer: the tail
   mirror at the bottom, the switch quad between the predriver halves, the
   top source with the CMFB amplifier, and right of the corridor the sense
   resistors and the three Miller units.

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

4 Guard Rings
=============

4.1 Rings
---------

The switch quad stands in three closed tie rings, each contacted along its
whole length and covered by Metal1. The two NMOS switches lie inside one P+
ring on vss. The two PMOS switches lie in their own n-well on ptop, whose N+
ties form a ring inside the well with a column between the switches, so that
each PMOS stands in an N+ ring of its own. That well lies inside a second P+
ring on vss. The rings are given in the following table.

=====================  =========  ==================================  ===============================================
Ring                   Net        Width                               Place
=====================  =========  ==================================  ===============================================
N+ in the switch well  ptop       0.4 um rows, 1.0 um end columns,    rows 0.6 um above and below the PMOS
                                  2.0 um column between the switches  diffusion, columns 0.5 um beside it, the well
                                                                      0.62 um beyond the ring (NW.e1)
P+ round the well      vss        0.4 um                              0.62 um outside the switch well
P+ round the NMOS      vss        0.4 um                              0.6 um above and below the NMOS diffusion,
                                                                      0.5 um beside it
=====================  =========  ==================================  ===============================================

Each side of a ring holds one row of 0.16 um cuts at the 0.34 um pitch that
Magic's contact rule of the kit (``squares-grid 0 160 180``) gives the kit's
tie generators. The column between the PMOS switches is wide enough to be a
large array, where the rule sets its cuts 0.36 um apart. The contact areas of
a ring's columns stop 0.2 um short of its rows, because Magic centres the cuts
of each area on its own and two areas that met could set cuts closer than
Cnt.b. The longest stretch without a cut is therefore at a corner, under
1 um. The rows clear the switches' gate rails on Metal1 by 0.345 um, and the
pSD of a P+ row stands 0.57 um from the NMOS gates (pSD.j1 asks 0.40 um).

The N+ ring's columns are the switch well's former tie columns, stacked to
Metal3 and joined to the upper strap of the PMOS switches, so the ring is on
ptop. The two P+ rings are joined on Metal1 straps 0.6 um wide, at the
columns of the NMOS ring and at the centre line of the quad, to each other and
to the vss tie row under the n band.

4.2 Floorplan
-------------

The rings add 1.0 um of well above and below the PMOS switches and place the
outer P+ ring between the switch well and the predriver wells. The space of
NW.b1 between the switch well and the predriver wells, 2.130 um, is unchanged,
and the outer ring stands 0.62 um from the switch well and 1.11 um from each
predriver well. The p band tie row rises to 0.4 um above the outer ring, so
that its vdd line on Metal1 passes above the ring, and the top array keeps
1.8 um from the switch well and 0.62 um from the outer ring. The generator
requires that the outer ring keeps 0.6 um from the NMOS ring. The block
grows from 85.77 um to 86.48 um in height, and its width is unchanged.

.. figure:: figures/switch_quad.png

   The switch quad with NWell, Activ, pSD, GatPoly, Cont and Metal1: the
   PMOS switches in the switch well with its N+ ring and the outer P+ ring
   (top), the NMOS switches in their P+ ring (bottom), and the Metal1 straps
   between the rings and the vss tie row.

5 Sizes That Are Refused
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
Predriver finger narrower than 0.66 um              pre_ngate_n: a finger of 0.655 um is narrower than the 0.66 um
                                                    that its strips and vias need, so it cannot be contacted
ota_tail finger wider than the tail's               ota_tail: a finger of 10.5 um is wider than the tail's 10.0 um,
                                                    so its halves cannot be centred on the mirror's row
CMFB pair too narrow for its gate lines             ota_pair: fingers of 4.0 um put the vcms line over the vcmfb
                                                    line of the top array
==================================================  ============================================================

The drain of a CMFB tail finger leaves on a Metal2 to Metal4 stack 0.4 um
wide that runs 0.15 um inside each end of the diffusion. Below 0.66 um its
Metal2 and Metal3 fall under the least area of 0.144 um2 (M2.d, M3.d), and at
0.61 um the sign-off's DRC found both and LVS found the drains open, so
0.66 um is the least finger width for every device. A copy with ota_tail
and ota_load at 0.66 um passed the sign-off's DRC and LVS on the computed
floorplan, run once outside CI. The 0.5 um CMFB tail finger tried in the
compensation study of ``doc/compensation.rst`` is refused by that rule.

The least finger width is stated once, as ``finger_least`` in
``alavex/sizes.tcl``. ``sizes::drawable`` there holds every rule of this
section except the fit of the CMFB pair, and both the layout generator and
the engine's last step call it, so the engine never writes a sizes file
that the generator refuses on those rules. The engine's predriver step
chooses only among characterised widths of at least 0.66 um, and a crossing
that needs a narrower weak device stops it with the device named (section
9).

A predriver inverter draws its strips 0.2 um wide, or on a short finger as
wide as the least Metal2 area needs (0.21 um at 1.0 um, 0.26 um at 0.86 um
and 0.40 um at 0.66 um). Its drain straps cover half the finger, or on a
finger under 1.04 um as much of it as one row of Via2 needs. Before this,
a 1.0 um finger of pre_ngate_n left 0.18 um for Via2 and stopped the
generator with "np2n leaves no room for Via2". A Metal3 strap that still
finds no room for Via2 over the strips of a device is an error of the
generator that names the device, where the first cut skipped the vias.

6 Variants
==========

The generator was run on five variants of the design targets, each a small
targets file in ``tests/cases/variants`` that names ``spec/lvds_tx.tcl`` as
its base and holds only what it changes. Each was sized by the engine, drawn,
and run through ``signoff run signoff/lvds_tx.toml --only drc,lvs,pex,spec``
in a copy of the project with its sizes in place of the committed ones,
outside CI. bias50 was run on the tree of commit 8a03372, where the benches
take the reference current and vref from the bench parameters that the
engine writes beside the sizes, so its copy fed the block 50 uA. The other
four were run before the benches read those parameters, with the committed
100 uA that their targets keep. The variants are given in the following
table.

=========  ===============================  ==============================================  =========
Variant    Targets changed                  Sizes that differ from the committed ones       Area
=========  ===============================  ==============================================  =========
vod_low    vod_mv 325, the least that the   tail 34, top 50 and switch_p 20 fingers         13411 um2
           margin allows
vod_high   vod_mv 375, the greatest         tail 38, top 55 and switch_p 22 fingers, two    11329 um2
                                            Miller units
pin_load   pin_pf 8, four times the load    five Miller units                               15895 um2
shares     tail_share 0.4, top_share 0.35   diode 2 and tail 71 fingers by 0.85 um, top     21049 um2
                                            24 fingers, ota_tail 8 fingers by 0.85 um,
                                            ota_pair 4 fingers a side, seven Miller units
bias50     ibias_ua 50, half the reference  diode 1 and tail 72 fingers by 0.85 um, top     13256 um2
                                            53 fingers, ota_tail 2 fingers of 2 um by
                                            0.85 um, two Miller units
=========  ===============================  ==============================================  =========

Every variant passed DRC, LVS and extraction, and met every row that the
committed design meets. spec was open only on the three PRBS7 rows, whose
bench is not written. The worst figure of each row is given in the following
table, over the 11 corners and both data states, or over the 30 Monte Carlo
samples. The sign-off's benches load the pins with the 100 ohm and the line
alone, so pin_load's larger pin capacitance changed only what the engine
sized for.

===================  ==========  ==========  ==========  ==========  ==========  ===============
Row                  vod_low     vod_high    pin_load    shares      bias50      Limit
===================  ==========  ==========  ==========  ==========  ==========  ===============
vod (mV)             328.8       376.2       357.0       355.0       359.6       300 to 400
vcm (V)              1.1980      1.1978      1.1978      1.1972      1.1979      1.0 to 1.4
loop_gain (dB)       61.95       61.39       61.66       59.67       62.94       at least 40
phase_margin (deg)   73.29       67.97       79.33       66.59       68.54       at least 60
zdiff (ohm)          5106        4492        4788        5182        5114        at least 1000
isupply (mA)         3.518       3.904       3.711       3.729       3.683       at most 6
vod_mc (mV)          324.6       388.6       363.5       360.3       364.8       300 to 400
vcm_mc (V)           1.1893      1.2135      1.1854      1.1881      1.1854      1.0 to 1.4
phase_margin_mc      78.36       74.10       82.73       73.04       72.30       at least 60
(deg)
===================  ==========  ==========  ==========  ==========  ==========  ===============

The bias50 variant halves the reference current, so the engine doubles the
mirror ratio to 72 tail fingers over one diode finger and lengthens both to
0.85 um, and its model's least phase margin with two Miller units, 65.8 deg,
already meets the 60 deg row and its 5 deg margin. A copy of commit 68a35fb,
whose benches fed every block 100 uA, sized and drew the same variant clean
(DRC, LVS and extraction pass) and then read a Vod of 630.4 to 694.8 mV, a
supply current of 6.46 to 7.12 mA and a zdiff down to 892 ohm in the same
sign-off run, with the tail at twice its current.
With the bench parameters its worst Vod is 359.6 mV against 357.0 mV for the
committed block, and its worst phase margin 68.5 deg against 73.6 deg, since
it has two Miller units where the committed block has three.

The shares variant draws the most that the generator knows: an even diode
count, so that one tail finger stands between the diode's halves, a CMFB
tail of four fingers a half, ABBA pairs twice over in the input pair, and
seven Miller units in two rows. CI sizes and draws it with
``make sizes views`` into ``build/variants/shares`` and runs the sign-off's
DRC, LVS and LEF checks on those views.

7 Checks
========

``tests/layout.test`` runs Magic on the committed sizes, which are drawn, and
on one sizes file for each case of section 5 except the length of ota_tail,
each the committed file with one entry replaced from
``tests/cases/layout``, including a finger of 0.655 um just under the least
width and one of pre_ngate_n at 0.655 um. Each must write no GDS and print
its message. A missing sizes file must fail too. It also draws the committed
file with all six predriver devices as one finger of 0.66 um, which must
write a GDS with no message. ``tests/engine.test`` sizes the predriver of
each set of section 9 on the committed switches and asks
``sizes::drawable`` of the result, and holds the predriver step to 0.66 um
and nothing narrower on tables that hold 0.655 um. ``tests/arrays.test`` holds the same rules on the sizes table
in Tcl, including the length of ota_tail. ``tests/spec_check.test`` reads
each variant on its base and fails a base that names a base, an absolute or
missing base, an unknown rule and a Vod just past its row. The sign-off's
DRC and LVS of the whole run in README section 5 pass on the layout, with
the dummies dropped.

The distance between the centroids of each group is measured on the GDS by
``make checks``, and the gain of the arrays over the first placement under a
gradient is simulated by ``make gradient``. ``doc/matching.rst`` gives both.

The space between n-wells on different nets, 1.8 um by NW.b1, is measured on
the GDS by ``checks/nw_b1.py``, which ``make checks`` runs after the centroid
check. The kit's deck joins a PMOS's source and drain through its channel, so
it sees the switch well on ptop and the predriver wells on vdd as one net and
never applies the rule between them. The script takes each well's net from
its N+ ties with every channel kept apart, prints each pair of wells on
different nets that stands closer than 1.8 um with its place, and fails on
any. The block holds four n-wells on two nets. The least space between wells
on different nets is 2.130 um, between the switch well and the left
predriver's well, and the right predriver's well stands as far on the other
side. The generator also requires the 1.8 um where it draws the predriver
wells, so a resized predriver stops ``make layout`` before the script sees it.

The guard rings of section 4 are confirmed on the GDS by
``checks/guard_rings.py``, which ``make checks`` runs after the NW.b1 check.
It finds every transistor with a drain on outp or outn by KLayout's device
extraction and groups its fingers into switches by their nets. Round an NMOS
it needs a closed P+ ring on vss, and round a PMOS an N+ ring on the net of
its own well inside that well and a closed P+ ring on vss round the well. A
ring's contacts, each grown to a square 2 um wide, must still close the loop,
so no gap between contacts is longer than 2 um, and its Metal1 must close the
loop too. Of several rings of one kind round a switch the nearest is judged,
closed or open, so a closed ring further out never stands in for an open one
next to the switch. The script prints each switch with its rings and each defect with its
place, and fails on any defect. On the block it prints the following lines.

::

    switch  NMOS outn  4 fingers at (58.100, 28.400): P+ ring on vss from (35.710, 22.400) to (60.810, 34.400)
    switch  NMOS outp  4 fingers at (38.420, 28.400): P+ ring on vss from (35.710, 22.400) to (60.810, 34.400)
    switch  PMOS outn  21 fingers at (58.100, 52.400): N+ ring on ptop from (28.580, 46.400) to (67.940, 58.400),
        P+ ring on vss from (26.940, 44.760) to (69.580, 60.040)
    switch  PMOS outp  21 fingers at (38.420, 52.400): N+ ring on ptop from (28.580, 46.400) to (67.940, 58.400),
        P+ ring on vss from (26.940, 44.760) to (69.580, 60.040)
    summary  4 switches, 4 ringed, 0 defects

The ptop bar carries a label on Metal3 so that the checks name the switch
well's net. ``tests/guard_rings.test`` draws small cases at test time and
runs the script on each, among them a ring cut open, contact gaps of 1.95,
2.00 and 2.05 um on a side and round a corner, a side without Metal1, a ring
on the wrong net, a PMOS with only a P+ ring, two switches of which only one
is ringed in both orders, and an inner ring cut open inside a closed one. The fault guard_ring_gap of
``signoff/lvds_tx.toml`` cuts a 1.0 um gap into the top row of the NMOS ring,
and ``make checks`` must fail on it with the ring open at (44.760, 34.200).

The latch-up rule LU.b and the space beside wide metal lines are measured on
the GDS by ``checks/lu_b.py`` and ``checks/wide_metal.py``, which
``make checks`` runs after the guard-ring check. ``doc/rules.rst`` gives
both scripts, their results on the block and where they differ from the
kit's deck.

``make lvs-klayout`` runs the kit's KLayout LVS deck, ``run_lvs.py`` under
``libs.tech/klayout/tech/lvs``, in its flat mode on the GDS against
``design/lvds_tx.spice``, beside the sign-off's LVS. On the block as drawn
the deck ended "Netlists don't match" for two causes in its inputs. In flat
mode it takes every label of the hierarchy as a net name, so the pin labels
S, D and G of the kit's device cells renamed the top nets (``S|S1|...|vss``).
Its reader makes devices of element lines (M, C, R, Q, L and D), not of
subcircuit calls, and with the netlist's calls of the kit's devices its
schematic side stayed empty.
``checks/klayout_lvs.py`` therefore writes the deck's inputs into
``build/gds/klayout_lvs``: a copy of the GDS without the labels of its device
cells, the top cell's labels kept, and the netlist with each call of a kit
device written as its element (M, R or C), with nets and parameters as they
stand. The deck runs as the kit ships it. It exits 0 on a mismatch, so the
script then reads the deck's log and LVS database and passes only where the
log says that the netlists match and every circuit, device, net and pin is
paired. No device class is excluded. The deck's own purge drops the shorted
dummies, which it can see only in a flat netlist. The fault
outp_outn_short_klayout of ``signoff/lvds_tx.toml`` plants the short of
outp and outn, and ``make lvs-klayout`` must fail on it with the merged net
outn,outp.

The deck's result on the block in the clean-clone ``.ci/run`` of commit
49e4e11 is given in the following table, as its LVS database pairs the
devices after the deck's own combining of parallel devices. The deck ended
"Congratulations! Netlists match." in about 2 s and paired 22 nets and the 8
pins of the schematic. ptop and vcms are labelled in the layout and are no
pins of the schematic, and their nets are paired too. The three Miller units
count as one cap_cmim of m = 3 on both sides.

==============  ======  =========
Device class    Layout  Schematic
==============  ======  =========
sg13_hv_nmos    15      15
sg13_hv_pmos    13      13
rhigh           2       2
cap_cmim        1       1
==============  ======  =========

8 Pins and Abstract
===================

8.1 Pins
--------

The eight pins lie on the left edge of the block, each a labelled rectangle
of top-level metal that the script draws with its port's class and use. The
pins of the abstract ``views/lvds_tx.lef`` are given in the following table,
in the subcircuit's order, as ``make lef`` wrote them at commit 9786552,
with their rectangles in um from the block's lower left corner. The supply and output pins are 2 um long and the others
1 um.

=====  =========  ======  ======  ======================================
Pin    Direction  Use     Metal   Rectangle (um)
=====  =========  ======  ======  ======================================
vdd    inout      power   Metal3  (0.000, 81.380) to (2.000, 86.480)
vss    inout      ground  Metal3  (0.000, 0.000) to (2.000, 6.000)
inp    input      signal  Metal4  (0.000, 44.650) to (1.000, 45.150)
inn    input      signal  Metal4  (0.000, 43.650) to (1.000, 44.150)
ibias  input      analog  Metal2  (0.000, 7.235) to (1.000, 7.525)
vref   input      analog  Metal4  (0.000, 73.950) to (1.000, 74.450)
outp   output     analog  Metal4  (0.000, 34.400) to (2.000, 38.400)
outn   output     analog  Metal4  (0.000, 39.000) to (2.000, 43.000)
=====  =========  ======  ======  ======================================

8.2 Abstract
------------

``layout/lvds_tx.tcl`` writes the abstract with Magic's ``lef write -pinonly``
after the GDS, in the same run. Each PIN holds only its labelled rectangle,
and every other piece of metal, the rest of the pins' nets included, stands
under OBS as drawn, on GatPoly, Metal1 to Metal5 and TopMetal1. The script
puts a first line above Magic's text that names ``make lef`` as its maker,
and drops Magic's NOWIREEXTENSIONATPIN statement, which LEF 5.6 made obsolete
and which OpenROAD reports as a warning. The macro is CLASS BLOCK, 157.92 by
86.48 um, which is the bounding box of the GDS that KLayout reads. The pins
carry the antenna areas that Magic computes, 11.6 um2 of gate on inp and
inn, 260.4 um2 of gate and 3.4 um2 of diffusion on ibias, 9.0 um2 of gate
on vref, and 52.0 um2 of diffusion on outp and outn.

The abstract is judged by signoff's lef check, with the cell's ``lef`` key on
the committed copy, and its rebuilt check holds that copy equal to
``build/lef/lvds_tx.lef``. The fault lef_outp_on_outn moves the outp PIN of the
committed copy onto the Metal4 track of outn and must fail the lef check.
``checks/lef_read.tcl`` runs ``views/lef_place.tcl`` in OpenROAD, which reads
the kit's ``sg13g2_tech.lef`` and the abstract and places the macro once at
20 um from the corners of a die 20 um larger on each side, writing no file.
It fails on an OpenROAD error, on any line that OpenROAD prints as a warning
or an error, and unless the placement of a CLASS BLOCK macro is reported
once. ``tests/views.test`` runs it on the committed abstract, on a copy cut
off halfway, on a copy whose macro has another name and on a missing file.

In the clean-clone ``.ci/run`` of commit 9786552 under ``taskset -c 0,1``,
the whole sign-off passed lef and rebuilt, and the fault lef_outp_on_outn
was caught by the lef check with one piece of Metal4 under no PIN or OBS at
(0.787, 36.4), on the outp track that the moved PIN left bare. The whole
``.ci/run`` took 44 min 29 s of wall time on the two cores.


9 Predriver Sweep
=================

9.1 Sets
--------

The engine sizes the predriver from three rules of the targets, the gate
edge into the switch gates at tt (gate_edge_ps), the crossing of the switch
gates as a fraction of the supply (gate_cross) and the fanout of the first
inverter (fanout). A longer edge or a crossing nearer the rail shrinks the
weak device of the last stage, and the last NMOS of the chain into the NMOS
switch gates (pre_ngate_n) is the first device to reach the narrow widths
of the tables. ``tests/cases/predriver/sweep.tcl`` lists 20 sets. Ten step
one rule at a time from the committed rules (150 ps, 0.3, 4) to gate_edge_ps
100 to 250 ps, gate_cross 0.2 to 0.4 and fanout 3 and 5, two more aim at
the narrowest widths of the tables, and eight are the corners of the range.

9.2 Run
-------

``make predriver-sweep`` writes each set's targets with
``checks/predriver_sweep.tcl targets``, on ``spec/lvds_tx.tcl`` as the
base, and runs ``make sizes``, ``make views`` and ``make checks`` on it in
``build/predriver/NAME``, with ``signoff run signoff/lvds_tx.toml --only
drc,lvs`` on its views. A set that the engine refuses is not drawn. Each step
leaves its exit status in the folder, and ``checks/predriver_sweep.tcl
table`` reads them with the sizes and signoff's ``report.json``. A set
passes where it is drawn with DRC, LVS and the own checks clean, or where
the engine refused it naming a predriver device. The sweep fails on any
other set, on a missing status, sizes file or report, and on a report
without a DRC or LVS verdict. ``tests/predriver_sweep.test`` holds the table
to such folders, built from two reports that signoff wrote.

9.3 Results
-----------

The following table gives the run of commit f410d78 with
``SWEEP_JOBS=4`` under ``taskset -c 2-7``. The smallest finger is the
narrowest finger of the six predriver devices, and the area is signoff's.

====================  ========  ======  ======  ========================  ====================  ====  ====  ======  ========
Set                   Edge ps   Cross   Fanout  Smallest finger           Engine                DRC   LVS   Checks  Area um2
====================  ========  ======  ======  ========================  ====================  ====  ====  ======  ========
nominal               150       0.3     4       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    13657
edge_100              100       0.3     4       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    14079
edge_200              200       0.3     4       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    13126
edge_250              250       0.3     4       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    13126
cross_020             150       0.2     4       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    13657
cross_025             150       0.25    4       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    13657
cross_035             150       0.35    4       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    13657
cross_040             150       0.4     4       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    13757
fanout_3              150       0.3     3       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    13657
fanout_5              150       0.3     5       pre_first_n 1 x 2.0 um    sized                 pass  pass  pass    13657
edge_200_cross_020    200       0.2     4       -                         refused, pre_ngate_n  -     -     -       -
edge_250_cross_021    250       0.21    4       pre_ngate_n 1 x 0.86 um   sized                 pass  pass  pass    13126
corner_100_020_3      100       0.2     3       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    14349
corner_100_020_5      100       0.2     5       pre_ngate_n 1 x 1.0 um    sized                 pass  pass  pass    14079
corner_100_040_3      100       0.4     3       pre_ngate_n 1 x 4.0 um    sized                 pass  pass  pass    14837
corner_100_040_5      100       0.4     5       pre_first_n 1 x 4.0 um    sized                 pass  pass  pass    14567
corner_250_020_3      250       0.2     3       -                         refused, pre_ngate_n  -     -     -       -
corner_250_020_5      250       0.2     5       -                         refused, pre_ngate_n  -     -     -       -
corner_250_040_3      250       0.4     3       pre_ngate_n 1 x 2.0 um    sized                 pass  pass  pass    13487
corner_250_040_5      250       0.4     5       pre_first_n 1 x 2.0 um    sized                 pass  pass  pass    13487
====================  ========  ======  ======  ========================  ====================  ====  ====  ======  ========

Every set that the engine sized was drawn clean. The narrowest finger, one
of 0.86 um on pre_ngate_n, comes with a gate edge of 250 ps and a crossing
of 0.21. The three refused sets put the crossing at 0.2 with an edge of
200 or 250 ps, where the strong PMOS of that stage is two fingers of 5 um
and the weak NMOS may be at most 0.858 um at fs_hot, and the engine stopped
each with "pre_ngate_n: the crossing at fs_hot needs sg13_hv_nmos of at
most 0.858 um, under the narrowest drawable width of 0.86 um" and wrote no
sizes. The sizes of nominal equal the committed ones. The whole run took
9 min 29 s of wall time with the gm/ID tables of a clean clone.

9.4 Sets in CI
--------------

The two sets with the smallest predriver devices are edge_250_cross_021,
the only set with a 0.86 um finger and 36.86 um of predriver width in all,
and then edge_250 and edge_200, which give the same sizes, with a 1.0 um
finger and 43.0 um in all. CI sizes, draws and judges edge_250_cross_021
and edge_250 side by side, each as it does the shares variant, with
``make checks``, ``make lvs-klayout`` and the sign-off's DRC, LVS and LEF
checks. In the clean-clone ``.ci/run`` of f410d78 under ``taskset -c 0,1``
the step passed both.

9.5 Least Finger
----------------

No characterised width lies between 0.66 and 0.86 um, so the engine cannot
give a predriver finger under 0.86 um. The least width, 0.66 um, was drawn
on copies of the committed sizes with all six predriver devices as one
finger and as three fingers of 0.66 um and of 0.86 um, at f410d78, outside
CI. All four passed the sign-off's DRC and LVS and ``make checks``, with
areas of 12713 um2 for one finger and 13861 um2 for three.

9.6 Tie Stacks
--------------

The first drawing of the one-finger copy at 0.86 um failed DRC on M2.b. A
tie stack of the bottom tie row, placed every 6 um, stood 0.2 um beside the
vss spine on Metal2, where its 6 um step happened to fall. The spine is now
taken as a leg of that row, and a stack keeps 0.5 um clear of a leg or
covers it whole. The stack that covered the spine in the committed layout
stays, and a KLayout XOR of the committed block drawn before and after the
change found no difference on any layer.
