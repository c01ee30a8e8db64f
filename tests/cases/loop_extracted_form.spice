* loop_extracted_form.spice  CMFB input pair in the form of an extraction with rc
* ==============================================================================
* loop_extracted_form.spice    Extracted-style lines around vcms
* ==============================================================================
* One device per finger, gates on pieces of vcms, wires on vcms itself.
.subckt lvds_tx vdd vss inp inn ibias vref outp outn
X13 omirror__a_1t3 vcms__label0xt2 otail vss__label7xt59 sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X90 otail vcms__label0xt3 omirror__a_1t2 vss__label7xt58 sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X91 vcmfb__a_2t1 vref__label5xt0 otail vss__label7xt58 sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X92 otail vref__label5xt1 vcmfb__a_2t2 vss__label7xt58 sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X113 vcms__label0xt1 outn vss rhigh l=14u w=1u postsim=1
X202 vcms__label0xt0 outp vss rhigh l=14u w=1u postsim=1
Rw1 vcms vcms__label0xt2 3.90785
Rw2 vcms vcms__label0xt3 3.89232
Rw3 vcms vcms__label0xt0 14.9028
Rw4 vcms vcms__label0xt1 14.9028
Cw1 vcms__label0xt2 vss 2.654e-17
.ends
