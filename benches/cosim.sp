* cosim.sp  lvds_tx driven by the co-simulated PRBS7 serializer through the lumped line
* ==============================================================================
* cosim.sp    Serializer, lvds_tx and the lumped line at 400 Mb/s
* ==============================================================================
* The kit models, the netlist and vdd are given here for a run outside signoff,
* which replaces all three.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/lvds_tx.spice
.include ../design/lvds_tx.bench.sp
.param vdd=3.3
.param ui_ns=2.5
.param tedge_ns=0.1
.csparam vdd={vdd}
.csparam ui_ns={ui_ns}

* KLU solver, as under signoff
.options klu

* ------------------------------------------------------------------------------
* Serializer
* ------------------------------------------------------------------------------
.include serializer.sp

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* ibias and vref are ideal here only
vsupply vdd    0      {vdd}
iref    vdd    ibias  {ibias_ua*1e-6}
vref    vref   0      {vref_v}
xdut vdd 0 data data_n ibias vref outp outn lvds_tx

* ------------------------------------------------------------------------------
* Lumped line
* ------------------------------------------------------------------------------
rnear   outp   outn   100
cnearp  outp   0      0.85p
cnearn  outn   0      0.85p
lp      outp   farp   5n
ln      outn   farn   5n
cfarp   farp   0      0.85p
cfarn   farn   0      0.85p
rfar    farp   farn   100

* Newton starts from the common mode at vref, as in loop_load.sp
.nodeset v(outp)={vref_v} v(outn)={vref_v} v(xdut.vcms)={vref_v}

.control
* 16 bits of lead-in, one pattern and one UI more, on a 20 ps grid
let lead = 16
let bits = 127
let step = 20e-12
let stop = (lead+bits+1)*ui_ns*1e-9
tran $&step $&stop 0 $&step
linearize v(data) v(farp) v(farn)
let far = v(farp)-v(farn)

* Far end against the sent bit, each at the bit's centre
let errors   = 0
let ones     = 0
let zeros    = 0
let far_high = 1e3
let far_low  = -1e3
let level    = vdd/2
let index    = lead
while index lt lead+bits
  let point = floor((index+1)*ui_ns*1e-9/step + 0.5)
  let sent  = v(data)[point]
  let got   = far[point]
  if sent gt level
    let ones = ones + 1
    if got lt 0
      let errors = errors + 1
    end
    if got lt far_high
      let far_high = got
    end
  else
    let zeros = zeros + 1
    if got gt 0
      let errors = errors + 1
    end
    if got gt far_low
      let far_low = got
    end
  end
  let index = index + 1
end
let far_high_mv = 1000*far_high
let far_low_mv  = 1000*far_low
echo "bits = $&bits"
echo "errors = $&errors"
echo "ones = $&ones"
echo "zeros = $&zeros"
echo "far_high_mv = $&far_high_mv"
echo "far_low_mv = $&far_low_mv"
.endc
.end
