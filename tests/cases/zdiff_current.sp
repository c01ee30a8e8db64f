* zdiff_current.sp  lvds_tx differential impedance by current injection
* ==============================================================================
* zdiff_current.sp    Second method for the zdiff figure
* ==============================================================================
* 1 A of AC current across the pins reads the driver in parallel with the
* 100 ohm load, which is then removed as an admittance.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../design/lvds_tx.spice
.include ../../design/lvds_tx.bench.sp
.param vdd=3.3
.param state=1

vsupply vdd   0     {vdd}
iref    vdd   ibias {ibias_ua*1e-6}
vref    vref  0     {vref_v}
vinp    inp   0     {vdd*state}
vinn    inn   0     {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp  outn  100
itest   outn  outp  dc 0 ac 1

.control
foreach level 1 0
  alterparam state=$level
  reset
  ac dec 10 100 10k
  let zparallel = (v(outp) - v(outn))
  let zdriver   = mag(1 / (1 / zparallel - 1 / 100))
  meas ac zdiff_current_ohm find zdriver at=1k
end
.endc
.end
