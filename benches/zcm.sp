* zcm.sp  lvds_tx common-mode output impedance into a centre-tapped load
* ==============================================================================
* zcm.sp    Common-mode output impedance of lvds_tx
* ==============================================================================
* The kit models, the netlist and vdd are given here for a run outside signoff,
* which replaces all three. The reference current and vref come from the
* parameters file that make sizes writes from the design targets.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/lvds_tx.spice
.include ../design/lvds_tx.bench.sp
.param vdd=3.3
.param state=1

* KLU solver, as under signoff
.options klu

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------
* ibias and vref are ideal here only. itest injects 1 A of AC current from
* ground into the centre tap. The figure is the mean pin voltage over it, so
* the 25 ohm of the split load is not counted.
vsupply vdd   0     {vdd}
iref    vdd   ibias {ibias_ua*1e-6}
vref    vref  0     {vref_v}
vinp    inp   0     {vdd*state}
vinn    inn   0     {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rloadp  outp  tap   50
rloadn  tap   outn  50
itest   0     tap   dc 0 ac 1

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* ------------------------------------------------------------------------------
* Both data states
* ------------------------------------------------------------------------------
foreach level 1 0
  alterparam state=$level
  reset
  ac dec 10 100 1g
  let zpins = mag((v(outp) + v(outn)) / 2)
  meas ac zcm_ohm      find zpins at=1k
  meas ac zcm_1m_ohm   find zpins at=1meg
  meas ac zcm_100m_ohm find zpins at=100meg
end
.endc
.end
