* prbs.sp  lvds_tx switching a PRBS7 pattern through the lumped line
* ==============================================================================
* prbs.sp    PRBS7 pattern through lvds_tx and the lumped line
* ==============================================================================
* The kit models, the netlist and vdd are given here for a run outside signoff,
* which replaces all three. The deck writes the waveforms of one pattern, and
* benches/prbs.tcl, the bench's post script, prints the figures from them.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/lvds_tx.spice
.include ../design/lvds_tx.bench.sp
.param vdd=3.3
.param ui_ns=2.5
.param tedge_ns=0.1
.param far_ohm=100

* Against trtol 1 at 5 ps, this step and trtol read vcm_min and vcm_max within
* 5.3 mV at the ring rows' points of least margin, in about the time of the
* 50 ps step before. Finer steps cost 15% (30 ps) and 58% (20 ps) more.
.param step_ps=35
.param trtol=1
.csparam vdd={vdd}
.csparam ui_ns={ui_ns}
.csparam step_ps={step_ps}
.csparam trtol={trtol}

* KLU solver, as under signoff
.options klu

* ------------------------------------------------------------------------------
* Serializer
* ------------------------------------------------------------------------------
.include serializer.sp

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* ibias and vref are ideal here only. The reference current leaves vsupply,
* so i(vsupply) holds it.
vsupply vdd    0      {vdd}
iref    vdd    ibias  {ibias_ua*1e-6}
vref    vref   0      {vref_v}
xdut vdd 0 data data_n ibias vref outp outn lvds_tx

* ------------------------------------------------------------------------------
* Lumped line
* ------------------------------------------------------------------------------
* far_ohm stays at 100 in every row and is 50 only in the hand check.
rnear   outp   outn   100
cnearp  outp   0      0.85p
cnearn  outn   0      0.85p
lp      outp   farp   5n
ln      outn   farn   5n
cfarp   farp   0      0.85p
cfarn   farn   0      0.85p
rfar    farp   farn   {far_ohm}

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* 16 bits of lead-in, one pattern and one UI more
let lead  = 16
let bits  = 127
let step  = step_ps*1e-12
let stop  = (lead+bits+1)*ui_ns*1e-9

* ngspice cuts trtol to 1 for a deck with XSPICE devices, and only xtrtol
* sets it again
set xtrtol = $&trtol
tran $&step $&stop 0 $&step

* Raw time points, one time column
set wr_singlescale
set wr_vecnames
wrdata prbs.dat v(data) v(outp) v(outn) v(farp) v(farn) i(vsupply)
echo "lead_bits = $&lead"
echo "pattern_bits = $&bits"
echo "ui_ns = $&ui_ns"
echo "step_ps = $&step_ps"
echo "trtol = $&trtol"
.endc
.end
