.. ==============================================================================
.. tables.rst    gm/ID and passive tables of the sizing engine
.. ==============================================================================

==========================
gm/ID and Passive Tables
==========================

1 Scope
=======

The sizing engine reads device behaviour from tables that ngspice sweeps with
the kit's models. This document gives the grid, the columns, the passive
entries, the lookup and its accuracy. ``make tables`` writes the tables into
``build/tables``, and they are not committed.

2 Generation
============

``tables/sweep.tcl`` writes one ngspice deck for each MOS process and
temperature and one for each passive corner and temperature, each in its own
folder under ``build/tables/run`` with one ngspice thread. It runs as many
decks at a time as ``nproc`` reports, and each run writes its own tables.
Every table starts with a line that names the generator and the arguments it
was called with.

Each MOS deck holds one finger (``ng=1``) of every device, finger width and
length in parallel. The nmos sees gate, drain and bulk at vgs, vds and -vsb
against its grounded source, and the pmos sees the same voltages through
gains of -1, so one dc sweep of vgs serves both types. The control script
steps vsb and vds with ``alter`` and sweeps vgs in two segments of their own
step.

The default grid is given in the following table. A length below the kit
minimum of a device (0.45 um for sg13_hv_nmos, 0.4 um for sg13_hv_pmos) is
left out for that device. The widths are every finger width that
``layout/lvds_tx.tcl`` draws from the sizes file, and ``tests/tables.test``
fails when the sizes file names a finger width or a length that the grid does
not hold.

==============  ===================================================================
Axis            Values
==============  ===================================================================
process         tt, ff, ss, sf, fs (cornerMOShv)
temperature     -40, 27, 125 C
finger width    0.86, 1, 2, 4, 5, 10 um
l               0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1, 1.5, 2 um
vsb             0, 0.5, 1, 1.5 V
vds             0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 3.6 V
vgs             0 to 1.5 V in 50 mV steps, then to 3.6 V in 100 mV steps
==============  ===================================================================

3 Columns
=========

Each MOS table holds one device type, process, temperature and finger width.
Its rows run over l, vsb, vds and vgs, with vgs the fastest. The columns are
given in the following table. All are taken from the PSP operating-point
outputs of the finger, with currents and voltages as magnitudes, so the pmos
columns read as the nmos ones do.

========  ======  ===================================================================
Column    Unit    Definition
========  ======  ===================================================================
id_w      A/um    drain current (PSP ids) over the finger width
gm_id     1/V     gm over the drain current
gds_id    1/V     gds over the drain current
cgg_w     fF/um   cgg plus both overlap capacitances (cgsol, cgdol), over the width
cgd_w     fF/um   cgd plus the drain overlap capacitance cgdol, over the width
vdsat     V       the model's own drain saturation voltage at the bias (PSP vdss)
vth       V       the model's threshold voltage at the bias (PSP vth)
========  ======  ===================================================================

PSP reports its intrinsic capacitances apart from the overlap capacitances,
so both are added for the gate load that a driver sees. vdsat is the voltage
at which PSP's drain current saturates at that bias. It tends to a few kT/q in
weak inversion and to about the overdrive over the body factor in strong
inversion, and it is not 2/(gm/ID).

4 Passive Entries
=================

Each passive run loads cornerRES and cornerCAP at one corner (typ, bcs or wcs)
and one temperature. It measures rhigh units of widths 0.5, 1, 2 and 4 um at
lengths 2 and 40 um by a 10 mV operating point, and cap_cmim squares of 5 and
30 um by an AC source at 1 MHz. The run fits the entries in the following
table and writes them to ``passive_CORNER_TEMPC.tbl``.

=====================  =========  ================================================
Entry                  Unit       Fit
=====================  =========  ================================================
rhigh_sheet_ohm        ohm/sq     R = sheet l / (w - narrowing) + 2 head / w
rhigh_narrowing_um     um         from the conductance per length, linear in w
rhigh_head_ohm_um      ohm um     resistance of each head, times w
cmim_area_ff_um2       fF/um2     C = area w l + edge 2 (w + l)
cmim_edge_ff_um        fF/um      from the two squares
=====================  =========  ================================================

The entries also give the width and length span that was measured, and a
lookup outside that span is an error. At typ and 27 C the fit returns the
kit's parameters, 1360 ohm/sq, 0.08 um, 80 ohm um, 1.5 fF/um2 and
0.04 fF/um (``make tables`` on commit 4795dc1).

5 Lookup
========

``alavex/tables.tcl`` looks up a device by type, process, temperature, finger
width, l, vsb, vds and either vgs or gm/ID. Process, temperature and finger
width must each have a table of their own, and an unknown finger width is an
error that lists the widths that the tables hold. A request outside an axis
is an error that names the axis, the value and the table, never an
extrapolation or a clamp.

Between grid points the lookup blends the four nearest vgs lines of each of
l, vsb and vds with Lagrange weights, or the two around the request at the
end of an axis. l is blended in its logarithm and vsb in the root of vsb plus
0.8 V, the coordinates in which the current and the threshold are most
nearly linear. Each line is read at the same overdrive, vgs less the blended
threshold plus the line's own threshold, because a blend at one vgs smears
the threshold and puts ID/W off by 10% or more near it. Along a line ID/W is
taken in its logarithm through the four nearest points, and the other
columns between the two around the request. A gm/ID request takes the
strong-inversion side: the search runs down from the top of the vgs axis to
the first crossing and halves the step there to under a microvolt.

The passive lookup gives the resistance of one rhigh unit and the
capacitance of one cap_cmim unit of a drawn width and length, at a corner and
temperature that have a table.

6 Accuracy
==========

``tests/tables.test`` holds the lookup against a direct ngspice operating
point of one finger at two points off the grid, from the slice committed in
``tests/cases/tables`` (``make slice``). The errors are given in the
following table.

==========================================================  ========  ========
Point                                                       ID/W      gm/ID
==========================================================  ========  ========
sg13_hv_nmos 1 um, l 1 um, tt, 27 C, vsb 0.3, vds 0.87,      -0.49%    +0.95%
vgs 0.83 V
sg13_hv_pmos 10 um, l 0.45 um, ss, -40 C, vsb 0.2,           -0.63%    +0.55%
vds 1.23, vgs 1.37 V
==========================================================  ========  ========

The test holds each error within 2%. The same points looked up in the full
tables of ``make tables`` give the same errors.

7 Width Dependence
==================

The narrow fingers carry more current per width than the wide ones at the
same bias, which is why the tables are swept by finger width. The following
table gives the ID/W of a 1 um sg13_hv_nmos finger over that of a 10 um
finger, at l 1 um and vsb 0. The vgs is the one at which the 10 um finger
carries 10 uA/um at vds 1 V, the density of the bias diode. The ratios were
looked up in the tables of ``make tables`` on commit 4795dc1.

================  ==========  ============  ============
Corner            vgs (V)     vds 0.4 V     vds 1 V
================  ==========  ============  ============
tt, 27 C          1.059       1.247         1.286
ss, -40 C         1.116       1.583         1.638
ff, 125 C         1.000       1.061         1.089
================  ==========  ============  ============
