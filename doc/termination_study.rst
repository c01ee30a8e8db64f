.. ==============================================================================
.. termination_study.rst    CMFB sized with open pins, run terminated
.. ==============================================================================

=====================
Termination Study
=====================

1 Scope
=======

lvds_tx is sized with its 100 ohm termination and the lumped line inside the
CMFB loop. Generic gm/ID scripts size a CMFB with the load outside the loop,
as pins with their own capacitance only. This study sizes a driver that way
with the project's own engine, runs it in the project's terminated benches
beside the engine's driver, and shows how far the impedance benches with open
pins and with DC current loads read from the terminated ones.

2 Method
========

``make study`` runs ``benches/study.tcl``. It writes the study's targets to
``build/study/lvds_tx_open.tcl``, a copy of ``spec/lvds_tx.tcl`` whose
``loop_load`` is ``open`` instead of ``terminated``. With open, the engine's
CMFB amplifier and compensation steps see the pins with their 2 pF each and
no load and no line, at line 0 only, while every other step and the operating
point of the loop model keep the terminated driver. The tail current and the
switches therefore keep their terminated sizes, and the study measures the
loop and not a bias error. The engine writes the study's sizes to
``build/study/lvds_tx_open.sizes.tcl`` and the netlist writer its netlist.

Both drivers then run from their schematic netlists in the benches of the
following table, each in its own run folder under ``build/study/run``.

==============================  ==============================================  =====================
Bench                           Load                                            Corners
==============================  ==============================================  =====================
``benches/dc.sp``               100 ohm across the pins                          tt, 3.3 V, 27 C
``benches/loop.tcl``            100 ohm, and at line 1 the line with 100 ohm     tt, 3.3 V, 27 C and
                                at its far end                                  ss, 3.6 V, -40 C, wcs
``benches/loop_op.sp``          as the loop bench, operating point only         as the loop bench
``benches/zse.sp``,             100 ohm (terminated), none (open), or a DC      tt, 3.3 V, 27 C
``benches/zcm.sp``              current source between the pins (current)
==============================  ==============================================  =====================

The DC current load carries the current that the 100 ohm carried in the dc
run of the same driver, 3.5435 mA, out of the high pin and into the low one.
For zcm with open pins or the current load, the 1 A of AC current goes into
the two pins in halves, since there is no centre tap. Every figure below
comes from one run of ``make study`` on the code of commit d98eff2, which
took 41 s on an 8-core machine.

3 Sizes
=======

The study driver differs from the engine's only in the Miller capacitor, as
the following table gives. The OTA's load, tail and pair come out the same,
because the open pins change neither the top's density nor the loop gain at
1 Hz by enough to move the pair.

==========  =================================  =================================
Device      Engine, terminated loop            Study, open pins
==========  =================================  =================================
miller      2 units of 25.6 um, 1.97 pF        1 unit of 25.6 um, 0.99 pF
ota_pair    2 x 10 um by 0.45 um               2 x 10 um by 0.45 um
ota_tail    1 x 1 um by 0.7 um                 1 x 1 um by 0.7 um
ota_load    1 x 0.86 um by 0.4 um              1 x 0.86 um by 0.4 um
==========  =================================  =================================

With open pins, the engine's model gave the one unit a least phase margin of
80.7 deg over the corners, against the 65 deg of the row and its margin.

4 Loop in the Terminated Bench
==============================

The study driver's Vod at tt is 354.4 mV in both data states, inside the vod
row of 300 to 400 mV, so its loop figures are those of its CMFB. The
following table gives both drivers in the terminated loop bench, the least
over both data states.

===========  ==================  ====  =========  ===========  ========  ========  ========
Driver       Corner              Line  Vcm (V)    Gain (dB)    PM (deg)  ptop (V)  nbot (V)
===========  ==================  ====  =========  ===========  ========  ========  ========
engine       tt, 3.3 V, 27 C     0     1.1996     63.83        83.77     1.563     0.846
engine       tt, 3.3 V, 27 C     1     1.1996     64.53        80.48     1.498     0.923
engine       ss, 3.6 V, -40 C    0     1.2007     64.47        80.96     1.579     0.892
engine       ss, 3.6 V, -40 C    1     1.2007     65.06        75.62     1.518     0.973
study        tt, 3.3 V, 27 C     0     1.1996     63.83        78.61     1.563     0.846
study        tt, 3.3 V, 27 C     1     1.1996     64.53        72.33     1.498     0.923
study        ss, 3.6 V, -40 C    0     1.2007     64.47        73.89     1.579     0.892
study        ss, 3.6 V, -40 C    1     1.2007     65.06        64.60     1.518     0.973
===========  ==================  ====  =========  ===========  ========  ========  ========

The open-pin sizing holds the 60 deg of the phase-margin row on the schematic
at every point run here, so in this topology it does not break the loop. It
keeps 64.6 deg at ss, 3.6 V, -40 C, line 1, which is below the 65 deg that
the row and the margin ask, and 11.0 deg below the engine's driver. The line
costs the study driver 9.3 deg there, against 5.3 deg for the engine's. The
termination is differential and does not load the common mode. The line's
capacitance and the operating point at 50 ohm do act on it, and the open-pin
sizing sees neither. The schematic runs carry no wiring
capacitance, and the extracted netlist was not run for the study driver.

5 Impedance Benches
===================

The following table gives the zse and zcm benches at tt for the engine's
driver, each the least and the greatest reading over both data states and,
for zse, both pins, with the operating point of data state 1. The study
driver read the same to within 0.004 ohm, because the Miller capacitor does
not act at 1 kHz.

=====  ===========  ================  ==================  =======  ========  ========
Bench  Load         Least (ohm)       Greatest (ohm)      Vcm (V)  ptop (V)  nbot (V)
=====  ===========  ================  ==================  =======  ========  ========
zse    terminated   1.563             50.6                1.1996   1.563     0.846
zse    open         48.62             73.61               1.2108   2.419     0.002
zse    current      2.869             2722                1.1996   1.563     0.846
zcm    terminated   1.531             1.531               1.1996   1.563     0.846
zcm    open         12.23             12.23               1.2108   2.419     0.002
zcm    current      1.097             1.097               1.1996   1.563     0.846
=====  ===========  ================  ==================  =======  ========  ========

With open pins the tail current has no path but the sense resistors, so the
tail falls into triode with nbot at 2 mV and ptop rises to 2.42 V. Those
pins read 48.6 to 73.6 ohm, inside the 40 to 140 ohm of the zse stretch row,
while the terminated driver reads 1.56 ohm at its high pin and misses the
row. An open-pin bench would report the row met. The DC current load keeps
the terminated operating point, but with no load the low pin reads the
driver's own 2722 ohm instead of half the 100 ohm, and the high pin 2.9 ohm.

6 Run With the Matched Arrays
=============================

The study was run again with ``make study`` on the tree of commit 7e48360,
where the OTA load has two fingers a side, the OTA's current has doubled and
the engine's driver has three Miller units, with the KLU solver and the bench
parameters. Its printing had failed since commit 181555e on a wrong key of
the result, and it now prints every figure. The study driver's Vod at tt is
354.4 mV in both data states, and the engine again gives it one Miller unit,
with a least phase margin of 76.8 deg in its open-pin model. The following
table gives both drivers in the terminated loop bench, the least over both
data states.

===========  ==================  ====  =========  ===========  ========
Driver       Corner              Line  Vcm (V)    Gain (dB)    PM (deg)
===========  ==================  ====  =========  ===========  ========
engine       tt, 3.3 V, 27 C     0     1.1996     63.65        83.09
engine       tt, 3.3 V, 27 C     1     1.1995     64.34        79.47
engine       ss, 3.6 V, -40 C    0     1.2007     64.26        80.25
engine       ss, 3.6 V, -40 C    1     1.2007     64.85        74.55
study        tt, 3.3 V, 27 C     0     1.1996     63.65        73.58
study        tt, 3.3 V, 27 C     1     1.1995     64.34        64.49
study        ss, 3.6 V, -40 C    0     1.2007     64.26        67.75
study        ss, 3.6 V, -40 C    1     1.2007     64.85        55.53
===========  ==================  ====  =========  ===========  ========

With the doubled OTA current the open-pin sizing no longer holds the
phase-margin row. The study driver falls to 55.5 deg at ss, 3.6 V, -40 C,
line 1, 4.5 deg under the row and 19.0 deg under the engine's driver, and the
line costs it 12.2 deg there. The engine's driver, sized with the line and
both terminations inside its loop, keeps 74.6 deg. The impedance benches read
as in section 5 to within 0.07 ohm with the terminated and the current loads
and 1.7 ohm with open pins.
