* zse.sp  lvds_tx single-ended output impedance of each pin, 100 ohm load
* ==============================================================================
* zse.sp    Single-ended output impedance of lvds_tx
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
.param into_outp=1

* KLU solver, as under signoff
.options klu

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------
* ibias and vref are ideal here only. 1 A of AC current goes from ground into
* one pin at a time. The high pin and the low pin read very differently, so
* each pin is read in both data states and every reading is printed as zse_ohm.
vsupply vdd   0     {vdd}
iref    vdd   ibias {ibias_ua*1e-6}
vref    vref  0     {vref_v}
vinp    inp   0     {vdd*state}
vinn    inn   0     {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp  outn  100
itestp  0     outp  dc 0 ac {into_outp}
itestn  0     outn  dc 0 ac {1-into_outp}

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* ------------------------------------------------------------------------------
* Each pin in both data states
* ------------------------------------------------------------------------------
foreach level 1 0
  foreach pin 1 0
    alterparam state=$level
    alterparam into_outp=$pin
    reset
    ac dec 10 100 1g
    if $pin = 1
      let zpin = mag(v(outp))
    else
      let zpin = mag(v(outn))
    end
    meas ac zse_ohm      find zpin at=1k
    meas ac zse_100m_ohm find zpin at=100meg
  end
end
.endc
.end
