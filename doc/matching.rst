.. ==============================================================================
.. matching.rst    Centroids of the matched arrays and the gradient study
.. ==============================================================================

==================================
Matching of the Arrays of lvds_tx
==================================

1 Scope
=======

This document gives the matched groups of lvds_tx, the distance between the
centroids of each group as ``checks/centroid.py`` measures it on the GDS, and
a gradient study that compares the arrays of ``doc/layout.rst`` with the
first placement of commit 8b4ae68. The figures come from ``make checks`` and
``make gradient`` on commit 02567e4.

2 Centroid Check
================

2.1 Method
----------

``checks/centroid.py`` (KLayout Python, run with ``$PYTHON_EXE``) flattens the
GDS, takes each gate as GatPoly over Activ, extracts the transistors and their
nets with KLayout's own device extraction through the contacts, vias and
metals, and names the nets by the labels of the top cell. It finds each group
by its nets, as the following table gives. otail is the net that the two
sides of the input pair share, and omirror and vcmfb are their drains.

==========  ===========================================  ======================================
Group       Fingers compared                             Found as
==========  ===========================================  ======================================
mirror      diode against tail                           NMOS on ibias, diode-connected or not
ota_tail    CMFB tail against diode                      NMOS on ibias with a diffusion on otail
pair        sense side against reference side            NMOS on vcms against NMOS on vref
load        diode side against output side               PMOS on omirror, with a diffusion on
                                                         omirror or on vcmfb
top         top source against the centre of its row     PMOS on vcmfb with a diffusion on vdd
==========  ===========================================  ======================================

A group fails where its two centroids lie more than 0.05 um apart, or where a
row that holds its fingers does not end in a dummy at both ends. A row is the
fingers of one class and size whose gate centres share a height, split where
neighbouring gates stand more than 10 um apart, and a dummy is a finger whose
gate and diffusions all lie on vss (NMOS) or vdd (PMOS). The check prints each
group's distance, its faults, the worst group and a summary, and exits 1 on
any fault, on a missing, empty or garbled GDS and on a group that the GDS
does not hold. ``make checks`` runs it on the block in CI, and CI runs it on
the shares variant too.

2.2 Block
---------

The distance of each group on the committed block is given in the following
table. Every row ends in its dummies.

==========  ===============================  =============  ========
Group       Centroid                         Distance       Result
==========  ===============================  =============  ========
mirror      48.260, 12.600 um                0.0000 um      pass
ota_tail    48.260, 12.600 um                0.0000 um      pass
pair        77.030, 68.270 um                0.0000 um      pass
load        77.030, 78.840 um                0.0000 um      pass
top         48.260, 74.270 um                0.0000 um      pass
==========  ===============================  =============  ========

The four variants of ``doc/layout.rst`` section 6 pass the check in every
group as well. The fault tail_no_dummies of ``signoff/lvds_tx.toml`` draws
the mirror's row without its end dummies, and ``make checks`` fails on it
with both ends of that row named.

3 Gradient Study
================

3.1 Method
----------

``benches/gradient.tcl`` writes a deck of the tail mirror and the CMFB tail
with one instance of sg13_hv_nmos for each finger, at the finger's drawn
size, from a position list of the centroid check. Each finger's gate is moved
down from the common gate by the threshold shift at its place, which for an
NMOS is the same as a raised threshold, for a linear gradient of 1 mV per
100 um taken from the diode's centroid. The deck runs at tt, 27 C, with the
reference current of ``design/lvds_tx.bench.sp`` (100 uA) into the diode, the
tail's drains at 0.8 V and the CMFB tail's at 0.47 V, once without the
gradient, once with it in x and once in y, and prints each current's error
against the run without it.

The first placement's positions were written once from the generator of
commit 8b4ae68 by ``tests/cases/first_placement.sh`` into
``tests/cases/first_placement.positions``. There the diode stands 1.5 um right
of the 36 tail fingers, and the CMFB tail finger 1.5 um right of the diode,
on the row's lower edge.

3.2 Results
-----------

The centroids of the two placements are given in the following table.

=================  ========================  ========================
Centroid           Arrays                    First placement
=================  ========================  ========================
Diode              48.260, 12.600 um         70.040, 12.600 um
Tail               48.260, 12.600 um         48.260, 12.600 um
CMFB tail          48.260, 12.600 um         72.920, 8.100 um
=================  ========================  ========================

The errors of the two placements under each gradient are given in the
following table.

=================  ==============  ==============  ==============  ==============
Gradient           Arrays, tail    Arrays,         First, tail     First,
                                   CMFB tail                       CMFB tail
=================  ==============  ==============  ==============  ==============
1 mV/100 um in x   +0.00003%       +0.00004%       +0.12298%       -0.01450%
1 mV/100 um in y   +0.00000%       +0.00000%       +0.00000%       +0.02251%
=================  ==============  ==============  ==============  ==============

In the arrays both errors vanish to first order. What is left in x is the
second-order term of the square law, which grows with the spread of the
shifts over the row, not with their mean. In the first placement the diode
stands 21.78 um right of the tail's centroid, so in x the tail sees 0.218 mV
less threshold than the diode and carries 0.123% more. The CMFB tail stands
2.88 um right of the diode and 4.5 um lower, so it loses current in x and
gains it in y.

3.3 Hand Check
--------------

The diode sets the tail's gate, so the tail's overdrive moves by the diode's
mean threshold shift less the tail's, and its current by gm/ID times that.
The check at one point is given in the following table, with gm/ID from the
gm/ID table at tt, 27 C, at the diode's 10 uA/um, which a mirror of equal
fingers gives the tail too.

=========================================  ==================
Figure                                     First placement, x
=========================================  ==================
Diode centroid less tail centroid          21.78 um
Threshold difference                       0.218 mV
gm/ID of the tail, table                   5.61 /V
Tail error by hand                         +0.12226%
Tail error simulated                       +0.12298%
=========================================  ==================

``tests/gradient.test`` runs this check in CI and requires the two within
20%, with the hand figure above 0.05%, so a factor of two fails it. In y the
diode and the tail share their centroid, and the test requires the simulated
y error to stay under 1% of the x error, so a swapped axis fails it too.

4 Checks
========

``tests/centroid.test`` draws small arrays at test time with
``tests/cases/centroid_cases.py`` and runs the check on each. The cases are
given in the following table.

==================================================  =====================================
Case                                                Result
==================================================  =====================================
Diode between two tail fingers                      0.0000 um, pass
Diode moved by one finger pitch of 1.7 um           1.7000 um, fail
Diode 0.045 um off centre                           0.0450 um, pass
Diode 0.055 um off centre                           0.0550 um, fail
Row without its right dummy                         fail, the right end named
Mirror 0.4 um and pair 0.1 um off                   worst mirror, 0.4000 um
Mirror 0.1 um and pair 0.4 um off                   worst pair, 0.4000 um
A group that the GDS does not hold                  fail, the missing side named
Missing, empty and garbled GDS, unknown group       fail, each with its message
The committed block                                 5 pass, 0 fail
==================================================  =====================================

``tests/gradient.test`` holds the hand check of section 3.3 and fails a
missing position list, a garbled position and a list without a diode.
