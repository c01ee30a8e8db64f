* loop_load.sp  sources, 100 ohm load and lumped line of the loop benches
* ==============================================================================
* loop_load.sp    Sources, load and line of the loop benches
* ==============================================================================
* Included after the header, the bench parameters and the netlist by
* benches/loop.tcl, for Tian's probe (loop.sp) and for the closed-loop method
* (loop_vref.sp). vref carries no AC until a control section alters it.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* ibias and vref are ideal here only. The inputs follow vdd through gains that
* the control section swaps, which changes the data state without a reset.
vsupply vdd   0     {vdd}
iref    vdd   ibias {ibias_ua*1e-6}
vref    vref  0     dc {vref_v} ac 0
einp    inp   0     vdd 0 1
einn    inn   0     vdd 0 0
xdut vdd 0 inp inn ibias vref outp outn lvds_tx

* ------------------------------------------------------------------------------
* Load and line
* ------------------------------------------------------------------------------
rnear   outp  outn  100

* Newton starts from the common mode at vref. From zero, the state 0 point of
* one extraction of the cc_tenth fault copy at ss_hot, line 1 settled with vcms
* at -2e17 V, and ngspice took it as converged. The sense node takes its own
* nodeset in each control file, because the probe's cut moves it.
.nodeset v(outp)={vref_v} v(outn)={vref_v}

.if (line == 1)
cnearp  outp  0     0.85p
cnearn  outn  0     0.85p
lp      outp  farp  5n
ln      outn  farn  5n
cfarp   farp  0     0.85p
cfarn   farn  0     0.85p
rfar    farp  farn  100
.endif
