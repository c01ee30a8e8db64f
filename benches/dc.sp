* dc.sp  lvds_tx operating point across 100 ohm, both data states
* ==============================================================================
* dc.sp    Operating point of lvds_tx in both data states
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
* ibias and vref are ideal here only. itail_ma is the current of the block's
* vdd pin, the top source current plus the CMFB amplifier's, taken as the
* supply current less iref. A 0 V source between vsupply and the pin would
* read it directly, but it leaves a node that only sources meet, and KLU's
* gmin stepping then failed at the -40 C corners of the extracted block.
vsupply vdd    0    {vdd}
iref    vdd    ibias {ibias_ua*1e-6}
vref    vref   0    {vref_v}
vinp    inp    0    {vdd*state}
vinn    inn    0    {vdd*(1-state)}
xdut vdd 0 inp inn ibias vref outp outn lvds_tx
rload   outp   outn 100

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* inp high, so outp is above outn
op
let vod_mv     = 1000*(v(outp)-v(outn))
let vcm_v      = (v(outp)+v(outn))/2
let isupply_ma = -1000*i(vsupply)
let itail_ma   = isupply_ma-1000*@iref[dc]
let vbias_v    = v(ibias)
print vod_mv vcm_v isupply_ma itail_ma vbias_v

* inp low, so outn is above outp
alterparam state=0
reset
op
let vod_mv     = 1000*(v(outn)-v(outp))
let vcm_v      = (v(outp)+v(outn))/2
let isupply_ma = -1000*i(vsupply)
let itail_ma   = isupply_ma-1000*@iref[dc]
let vbias_v    = v(ibias)
print vod_mv vcm_v isupply_ma itail_ma vbias_v
.endc
.end
