.. ==============================================================================
.. rules.rst    Own rule scripts for LU.b and wide metal
.. ==============================================================================

=================
Own Rule Scripts
=================

1 Scope
=======

Two of the kit's layout rules are measured on the block by scripts of the
project's own, in KLayout Python, beside the kit's DRC deck that the sign-off
runs. ``checks/lu_b.py`` measures the latch-up rule LU.b and
``checks/wide_metal.py`` the space beside wide metal lines. ``make checks``
runs both on the block in CI. Each prints every violation with its place and
its measured value, prints its least margin on every run, and fails on any
violation. Each fails too on a missing, garbled or empty GDS. The project
runs no DRC deck of the kit outside the sign-off.

2 LU.b
======

2.1 Rule
--------

Every part of an N+ area outside an n-well lies within 20 um of a substrate
tie. The script reads the layers as the following table gives them.

================  ==========================================================
Term              Shapes
================  ==========================================================
N+ area           Activ less pSD, nSD:block and NWell, each merged polygon
substrate tie     Activ and pSD less NWell, merged, where a Cont overlaps it
distance          Euclidean, from any point of the N+ area to the nearest tie
================  ==========================================================

2.2 Measurement
---------------

The ties are cut into convex pieces and each piece is grown by the distance
with a circle of 2048 corners, so that a guard ring keeps its hole. The part
of the N+ areas that ties grown by 20 um leave uncovered is the violation.
Each violating area's greatest distance from the ties is found by 32 steps
of bisection on the radius, and so is the greatest distance of all N+ areas,
which the script prints as its least margin. The growth runs on a grid ten
times finer than the database unit, and the circle falls short of a true
one by less than 0.1 nm at 20 um.

2.3 Difference from the Kit's Deck
----------------------------------

The kit's deck writes LU.b in
``libs.tech/klayout/tech/drc/rule_decks/feol/7_2_latchup.drc``. It grows its
ptap (P+ Activ in the p-well) in forty steps of 0.5 um with
``octagon_limit`` corners and outputs the N+ Activ in the p-well
(``nact_fet``) that is ``not_interacting`` with the grown ptap. Read from
that source, the deck differs from the rule in three ways.

1. An N+ area passes when any part of it touches the grown tie. An N+
   strip from 15 to 25 um off a tie passes the deck, and the script flags
   it at 25.000 um.
2. The grown tie is an octagon, not a circle. KLayout's sizing in that mode
   (mode 1), applied forty times by 0.5 um to a 2 um square, gives an
   octagon whose corners lie 21.66 um from the square's corner, about
   22.6 deg off an axis. An N+ square lying wholly 20.248 to 20.893 um off
   the tie's corner in that direction touches the octagon and would pass
   the deck, and the script flags it at 20.893 um.
3. The deck's ptap needs no contact. A P+ square without a contact counts
   as a tie for the deck and not for the script.

``tests/lu_b.test`` holds the first two as cases of their own. It rebuilds
the deck's growth with the same KLayout call and asserts that it reaches the
second case's square. The kit's deck itself was not run on either case.

3 Space beside a Wide Line
==========================

3.1 Rules
---------

A part of a metal shape wider than a threshold needs a least space to every
edge that faces it over a parallel run longer than a second threshold. The
rules are given in the following table, with the kit's names.

========  ==========  ===============  ===========  ==============
Rule      Layer       Wider than (um)  Run (um)     Space (um)
========  ==========  ===============  ===========  ==============
M1.e      Metal1      0.30             above 1.0    0.22
M1.f      Metal1      10.0             above 10.0   0.60
M2.e      Metal2      0.39             above 1.0    0.24
M2.f      Metal2      10.0             above 10.0   0.60
M3.e      Metal3      0.39             above 1.0    0.24
M3.f      Metal3      10.0             above 10.0   0.60
M4.e      Metal4      0.39             above 1.0    0.24
M4.f      Metal4      10.0             above 10.0   0.60
M5.e      Metal5      0.39             above 1.0    0.24
M5.f      Metal5      10.0             above 10.0   0.60
TM2.bR    TopMetal2   5.0              above 50.0   5.00
========  ==========  ===============  ===========  ==============

3.2 Measurement
---------------

The wide lines are the opening of the merged metal by the width threshold,
shrunk by half of it and grown back, so that a line exactly at the threshold
is not wide and one 0.01 um over it is. KLayout's space check of the merged
metal, with projection metrics and a least projection of the run threshold
plus 1 nm, finds the facing edges, notches included. Each edge is then cut
to its stretch on a wide line and measured again against the other edge, so
that the run counts only where the line is wide. The script prints every
violation with its space, run and place, and for each rule the least space
beside a wide line out to twice the rule's space.

3.3 Difference from the Kit's Deck
----------------------------------

The kit's deck writes these rules in ``rule_decks/beol/5_16_metal1.drc``,
``5_17_metaln.drc`` and ``5_25_topmetal2.drc``. It takes the same opening of
the metal by half the width threshold and a separation check of the metal
against it with ``projection_limits`` of the run plus 1 nm, so its meaning
is the script's. Read from that source, it differs in two points.

1. TM2.bR is a recommended rule, which the deck runs unless its
   recommended rules are switched off, and it leaves out TopMetal2 inside
   the inductor marker. The script checks all TopMetal2. The block draws no TopMetal2.
2. The deck's messages print half the width threshold, for example "wider
   than 0.15 um" for M1.e, whose threshold is 0.3 um.

4 Results on the Block
======================

The figures below are those that ``make checks`` printed in the clean-clone
``.ci/run`` of commit 49e4e11. Neither script found a violation. The block
holds 26 N+ areas outside its n-wells and 6 contacted substrate ties, and
the farthest part of any N+ area lies 11.600 um from a tie, at (77.030,
73.980), 8.400 um inside the limit. The least space beside a wide line of
each rule is given in the following table, searched out to twice the rule's
space.

========  ==========================================  ===========  ===========
Rule      Least space, run and place (um)             Limit (um)   Margin (um)
========  ==========================================  ===========  ===========
M1.e      0.380 over 6.255 at (22.720, 8.857)         0.22         0.160
M1.f      no line wider than 10 um                    0.60
M2.e      0.330 over 9.700 at (37.175, 28.400)        0.24         0.090
M2.f      no line wider than 10 um                    0.60
M3.e      none under 0.48                             0.24
M3.f      0.600 over 41.840 at (48.260, 12.600)       0.60         0.000
M4.e      none under 0.48                             0.24
M4.f      no line wider than 10 um                    0.60
M5.e      none under 0.48                             0.24
M5.f      0.600 over 11.400 at (109.420, 34.100)      0.60         0.000
TM2.bR    no TopMetal2                                5.00
========  ==========================================  ===========  ===========

M3.f and M5.f stand exactly at their limit, which passes. On Metal3 it is
the space between the vss plate along the bottom of the block and the plate
above it, and on Metal5 a notch 0.6 um wide in one plate. The
variant of ``tests/cases/variants/shares.tcl`` passes both scripts in the
same run.

5 Tests
=======

``tests/lu_b.test`` and ``tests/wide_metal.test`` draw their cases at test
time with the case writers ``tests/cases/lu_b_cases.py`` and
``tests/cases/wide_metal_cases.py``. No GDS is committed, and each case's
expected result follows from its drawn geometry. The cases are given in the
following table.

================  ==============================================================================
Script            Cases
================  ==============================================================================
lu_b.py           N+ at 19.9, 20.0 and 20.1 um from a tie, corners 14.1 and 14.2 um off a tie
                  corner on both axes (19.940 passes, 20.082 fails), the strip from 15 to 25 um,
                  the square inside the deck's octagon, an uncontacted tie, a tie in an n-well,
                  N+ in an n-well, rings with holes of 60 and 36 um, a strip between two ties,
                  areas at 12 and 15 um in both orders, two violations, and a missing, garbled,
                  empty, too wide or two-topped GDS and one without N+ or without a tie
wide_metal.py     for each of the 11 rules a base case 0.01 um under the space, 0.01 um over the
                  width threshold and over the run threshold, which fails, and that case with the
                  space at the limit, the width 0.01 um under its threshold and the run 0.01 um
                  under its threshold, each of which passes, a notch, a corner with no run,
                  spaces of 0.30 and 0.35 um in both orders, and a missing, garbled, empty,
                  metal-less or two-topped GDS and one in 10 nm units
================  ==============================================================================

Each base case of a 0.6 um rule holds its space of 0.59 um above the 0.22 or
0.24 um of the same layer's narrower rule, which must not fail. Because each
parameter moves alone from one base, a script with the width and run
thresholds swapped, or with one rule's space taken for another's, fails the
base or a moved case.
