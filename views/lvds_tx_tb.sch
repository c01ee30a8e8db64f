v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvds_tx operating point across 100 ohm, both data states} -560 -300 0 0 0.4 0.4 {}
C {lvds_tx.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -120 3 1 {name=p1 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -150 -60 0 0 {name=p2 lab=inp}
C {devices/lab_pin.sym} -150 -20 0 0 {name=p3 lab=inn}
C {devices/lab_pin.sym} -150 20 0 0 {name=p4 lab=ibias}
C {devices/lab_pin.sym} -150 60 0 0 {name=p5 lab=vref}
C {devices/lab_pin.sym} 150 -20 0 1 {name=p6 lab=outp}
C {devices/lab_pin.sym} 150 20 0 1 {name=p7 lab=outn}
C {devices/vsource.sym} -520 -160 0 0 {name=vsupply value=\{vdd\}}
C {devices/lab_pin.sym} -520 -190 3 1 {name=p8 lab=vdd}
C {devices/gnd.sym} -520 -130 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -420 -160 0 0 {name=iref value=\{ibias_ua*1e-6\}}
C {devices/lab_pin.sym} -420 -190 3 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} -420 -130 1 0 {name=p10 lab=ibias}
C {devices/vsource.sym} -520 0 0 0 {name=vref value=\{vref_v\}}
C {devices/lab_pin.sym} -520 -30 3 1 {name=p11 lab=vref}
C {devices/gnd.sym} -520 30 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -420 0 0 0 {name=vinp value=\{vdd*state\}}
C {devices/lab_pin.sym} -420 -30 3 1 {name=p12 lab=inp}
C {devices/gnd.sym} -420 30 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -320 0 0 0 {name=vinn value=\{vdd*(1-state)\}}
C {devices/lab_pin.sym} -320 -30 3 1 {name=p13 lab=inn}
C {devices/gnd.sym} -320 30 0 0 {name=l5 lab=GND}
C {devices/res.sym} 300 0 0 0 {name=rload value=100 m=1}
C {devices/lab_pin.sym} 300 -30 3 1 {name=p14 lab=outp}
C {devices/lab_pin.sym} 300 30 1 0 {name=p15 lab=outn}
C {devices/code_shown.sym} -560 160 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../design/lvds_tx.spice]
.include [file normalize [xschem get current_dirname]/../design/lvds_tx.bench.sp]
"}
C {devices/code_shown.sym} -120 160 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3
.param state=1
.options klu
.nodeset v(outp)=\{vref_v\} v(outn)=\{vref_v\} v(xdut.vcms)=\{vref_v\}
.control
op
let vod_mv     = 1000*(v(outp)-v(outn))
let vcm_v      = (v(outp)+v(outn))/2
let isupply_ma = -1000*i(vsupply)
let itail_ma   = isupply_ma-1000*@iref[dc]
print vod_mv vcm_v isupply_ma itail_ma
alterparam state=0
reset
op
let vod_mv     = 1000*(v(outn)-v(outp))
let vcm_v      = (v(outp)+v(outn))/2
let isupply_ma = -1000*i(vsupply)
let itail_ma   = isupply_ma-1000*@iref[dc]
print vod_mv vcm_v isupply_ma itail_ma
.endc
"}
