.. ==============================================================================
.. crossings.rst    lvds_tx at corners the limits do not list
.. ==============================================================================

===========================
Crossing Corners of lvds_tx
===========================

1 Scope
=======

The 11 corners of ``signoff/lvds_tx.limits.toml`` are the sign-off corners of
lvds_tx. The specification's ranges also allow corners that cross them, and
this document gives the shortest benches at 12 such corners. The runs are
made outside CI on the extracted netlist of the current design. They judge
the binding rows of the limits file that these benches give, which are vod,
vcm, isupply, zdiff, loop_gain and phase_margin.

2 Crossing Corners
==================

The corners fall into three groups. The first three take ss and sf devices
cold or at 3.6 V. The next three take ff and fs devices at 3.0 V, hot or at
27 C. The last six set the passives against the transistors, fast passives
with ss and sf devices, slow passives with ff devices, and both at tt. A res
or cap of bcs loads the kit's best-case section and wcs its worst-case
section. The corners are given in the following table, which is the table
of ``benches/crossings.tcl``.

==========================  =======  =====  ======  ====  ====
Corner                      Process  vdd V  Temp C  res   cap
==========================  =======  =====  ======  ====  ====
ss_cold_nominal             ss       3.3    -40     typ   typ
sf_cold_high                sf       3.6    -40     typ   typ
ss_room_high                ss       3.6    27      typ   typ
ff_hot_low_passive_slow     ff       3.0    125     wcs   wcs
fs_hot_low_passive_fast     fs       3.0    125     bcs   bcs
ff_room_low                 ff       3.0    27      typ   typ
ss_cold_high_passive_fast   ss       3.6    -40     bcs   bcs
ss_hot_passive_fast         ss       3.0    125     bcs   bcs
ff_cold_passive_slow        ff       3.6    -40     wcs   wcs
tt_passive_fast             tt       3.3    27      bcs   bcs
tt_passive_slow             tt       3.3    27      wcs   wcs
sf_cold_passive_fast        sf       3.0    -40     bcs   bcs
==========================  =======  =====  ======  ====  ====

No corner of this table equals a limits corner in process, vdd,
temperature, res and cap. The runner refuses to start when one does, and
``tests/crossings.test`` checks the table against the limits file.

3 Method
========

3.1 Netlist
-----------

The netlist is ``build/extracted/lvds_tx.spice``, which ``signoff extract
signoff/lvds_tx.toml`` wrote after ``make views`` from the tree committed as
a1d50a6. It is a flat netlist with wire resistance and capacitance, of the
form that signoff simulates, and it is not committed.

3.2 Benches
-----------

Each corner runs the benches in the following table, each in its own folder
under ``build/crossings/CORNER`` with one ngspice thread. A header in the
form of ``loop::header`` loads the kit's cornerMOShv, cornerRES and cornerCAP
sections of the corner and sets the temperature, vdd and line.

=============  ======================  ===========================  ===============================
Run            Bench                   Values per corner            Figures
=============  ======================  ===========================  ===============================
dc             ``benches/dc.sp``       both data states             vod_mv, vcm_v, isupply_ma
zdiff          ``benches/zdiff.sp``    both data states             zdiff_ohm
loop_line0     ``loop::run``           both data states, line 0     gain_db, ugf_mhz, pm_deg
loop_line1     ``loop::run``           both data states, line 1     gain_db, ugf_mhz, pm_deg
=============  ======================  ===========================  ===============================

The dc and zdiff decks are the bench files with their three ``.lib`` lines,
their two ``.include`` lines (the schematic netlist and the bench parameters)
and their ``.param vdd`` taken out and the header, the extracted netlist and
the bench parameters beside the committed sizes included in their place, as
signoff does. A bench file that holds a different count of such lines stops
the run. The loop runs go through ``loop::run`` of ``benches/loop.tcl``,
which cuts the CMFB loop at the OTA input of the extracted netlist. Since
commit 790848d every deck names the KLU solver, and the figures of section 4
were made before, with ngspice's default solver. A run on the tree of commit
7e48360 with KLU, on an extraction of that tree's layout, took 54 s on four
cores and judged all 72 figures met, with the least phase margin 73.14 deg at
ss_cold_high_passive_fast.

The runner's procedures were also run at the limits corners tt (zdiff and
loop) and ss_cold (dc). They gave the same figures, to the digits printed,
as ``signoff sim signoff/lvds_tx.toml BENCH --corner CORNER`` gave at those
corners from its own extraction of the same layout.

3.3 Judging
-----------

The limits are read from ``signoff/lvds_tx.limits.toml`` with
``spec::limits``. The figure of each corner is the worst of its values over
the data states, and over line 0 and 1 for the loop. For a figure with a
minimum and a maximum, the worst value is the one nearer to a bound. The
unity-gain frequency has no limit, and its lowest value is given.

A figure with fewer or more values than its bench gives, a printed line that
does not parse as a number, an ngspice error and a corner that exits
non-zero each fail the run, which then exits 1.

3.4 Run
-------

The figures of section 4 come from one run of the following command, from
the project's root on the tree committed as a1d50a6 with the runner added.
That runner also stopped a corner after 900 s, a limit that was since taken
out, so that nothing is limited by time.
It ran four corners at a time on cores 4 to 7 of an 8-core machine with
ngspice-45, and took 136 s.

.. code-block:: sh

   export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
   taskset -c 4-7 tclsh benches/crossings.tcl

4 Results
=========

Each corner gave every figure. The worst value of each figure at each corner
is given in the following table, to five significant digits as the runner
prints it.

==========================  ======  ======  =======  ======  ======  ======  ======
Corner                      Vod     Vcm     Isupply  zdiff   Gain    UGF     PM
                            mV      V       mA       ohm     dB      MHz     deg
==========================  ======  ======  =======  ======  ======  ======  ======
ss_cold_nominal             353.05  1.2014  3.6528   5440.7  64.442  16.943  74.611
sf_cold_high                354.68  1.2013  3.6693   5246.4  64.351  16.106  77.695
ss_room_high                352.65  1.1989  3.6472   5381.8  63.839  12.16   78.471
ff_hot_low_passive_slow     353.08  1.1978  3.6505   5268.5  61.908  7.5637  83.677
fs_hot_low_passive_fast     351.14  1.1981  3.6369   4847.2  61.809  9.4708  81.511
ff_room_low                 355.45  1.1987  3.6758   5447.7  63.581  11.852  80.986
ss_cold_high_passive_fast   353.39  1.2015  3.6588   5116.6  64.385  18.75   73.781
ss_hot_passive_fast         347.08  1.198   3.5958   4834.4  61.83   9.2027  81.461
ff_cold_passive_slow        358.18  1.2014  3.7035   5184.8  64.043  15.154  78.184
tt_passive_fast             353.76  1.1988  3.6616   5162.1  63.72   13.206  79.375
tt_passive_slow             354.23  1.1988  3.6615   5538.1  63.718  10.917  80.436
sf_cold_passive_fast        352.94  1.2012  3.6545   5402.2  64.529  17.696  77.489
==========================  ======  ======  =======  ======  ======  ======  ======

5 Worst over the Crossings
==========================

The worst value of each figure over the 12 crossing corners is given in the
following table, with the corner where it lies and its limit.

====================  ==========  ===========================  =================  =======
Figure                Worst       Corner                       Limit              Verdict
====================  ==========  ===========================  =================  =======
Vod                   358.18 mV   ff_cold_passive_slow         300 to 400 mV      pass
Vcm                   1.1978 V    ff_hot_low_passive_slow      1.0 to 1.4 V       pass
Supply current        3.7035 mA   ff_cold_passive_slow         at most 6 mA       pass
zdiff at 1 kHz        4834.4 ohm  ss_hot_passive_fast          at least 1000 ohm  pass
Loop gain at 1 Hz     61.809 dB   fs_hot_low_passive_fast      at least 40 dB     pass
Unity-gain frequency  7.5637 MHz  ff_hot_low_passive_slow      none
Phase margin          73.781 deg  ss_cold_high_passive_fast    at least 60 deg    pass
====================  ==========  ===========================  =================  =======

6 Failing Cases
===============

No case failed. All 72 judged figures of the 12 corners met their limits,
and no corner run failed.

7 Tests
=======

``tests/crossings.test`` runs with ``tclsh tests/all.tcl -file
crossings.test`` and starts no simulation. It checks the judging on made-up
figures just inside and just past both sides of the vod limit and the
minimum of the phase margin, the worst pick over data states and over
corners with two unequal values in both orders, the failure of a missing
figure, a garbled printed line and an ngspice error, the deck that replaces
the kit lines, and the corner table against the limits corners. Its 28 tests
pass.
