* zdiff.sp  lvds_tx differential output impedance, 100 ohm load de-embedded
* ==============================================================================
* zdiff.sp    Differential output impedance of lvds_tx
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
* ibias and vref are ideal here only. vtest drives the loop of the 100 ohm load
* and the driver, so the current that leaves its plus end is 1 / (100 + Zdiff).
vsupply vdd   0     {vdd}
iref    vdd   ibias {ibias_ua*1e-6}
vref    vref  0     {vref_v}
vinp    inp   0     {vdd*state}
vinn    inn   0     {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp  load  100
vtest   load  outn  dc 0 ac 1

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
  let zloop   = mag(1 / (-i(vtest)))
  let zdriver = mag(1 / (-i(vtest)) - 100)
  let zreal   = real(1 / (-i(vtest)) - 100)
  let zimag   = imag(1 / (-i(vtest)) - 100)
  meas ac zdiff_ohm           find zdriver at=1k
  meas ac zdiff_total_ohm     find zloop at=1k
  meas ac zdiff_100m_ohm      find zdriver at=100meg
  meas ac zdiff_100m_real_ohm find zreal at=100meg
  meas ac zdiff_100m_imag_ohm find zimag at=100meg
  meas ac zdiff_1g_real_ohm   find zreal at=1g
  meas ac zdiff_1g_imag_ohm   find zimag at=1g
end
.endc
.end
