* zse_pins.sp  single-ended impedance of each pin in each data state
* ==============================================================================
* zse_pins.sp    AC current into each pin, both data states
* ==============================================================================
* Not run by CI. Run it from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../design/lvds_tx.spice
.include ../../design/lvds_tx.bench.sp
.param vdd=3.3 state=1 into_outp=1

vsupply vdd    0     {vdd}
iref    vdd    ibias {ibias_ua*1e-6}
vref    vref   0     {vref_v}
vinp    inp    0     {vdd*state}
vinn    inn    0     {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp   outn  100
iintop  0      outp  dc 0 ac {into_outp}
iinton  0      outn  dc 0 ac {1-into_outp}

.control
foreach level 1 0
  foreach pin 1 0
    alterparam state=$level
    alterparam into_outp=$pin
    reset
    ac lin 1 1k 1k
    let zse_outp_ohm = mag(v(outp))
    let zse_outn_ohm = mag(v(outn))
    echo state $level, current into outp $pin
    print zse_outp_ohm zse_outn_ohm
  end
end
.endc
.end
