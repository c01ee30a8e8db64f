* ==============================================================================
* predriver.sp    Predriver supply current of lvds_tx at one edge a UI
* ==============================================================================
* Included after a header with vdd, ui_ns and tedge_ns, the bench parameters
* and a netlist of lvds_tx whose predriver draws from its own 0 V source vpre
* inside the block.
.csparam ui_ns={ui_ns}

* KLU solver, as under signoff
.options klu

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------
vsupply vdd    0      {vdd}
iref    vdd    ibias  {ibias_ua*1e-6}
vref    vref   0      {vref_v}
vinp    inp    0      pulse(0 {vdd} {ui_ns*1n} {tedge_ns*1n} {tedge_ns*1n} {ui_ns*1n-tedge_ns*1n} {2*ui_ns*1n})
vinn    inn    0      pulse({vdd} 0 {ui_ns*1n} {tedge_ns*1n} {tedge_ns*1n} {ui_ns*1n-tedge_ns*1n} {2*ui_ns*1n})
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp   outn   100

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* Five UIs to settle, then eight periods of two edges
let start = 5*ui_ns*1e-9
let stop  = 21*ui_ns*1e-9
tran 20p $&stop 0 20p
meas tran predriver avg i(v.xdut.vpre) from=$&start to=$&stop
let predriver_ma = 1000*predriver
echo "predriver_ma = $&predriver_ma"
.endc
