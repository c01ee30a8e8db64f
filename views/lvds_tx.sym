v {xschem version=3.4.7 file_version=1.2 * Written by views/symbol.tcl from the .subckt line of lvds_tx.spice and the PIN directions of lvds_tx.lef, do not edit}
G {}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@ibias @@vref @@outp @@outn @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -100 130 -100 130 100 -130 100 -130 -100 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} -10 -95 0 0 0.2 0.2 {}
L 7 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} -10 83 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inp dir=in}
T {inp} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in}
T {inn} -125 -26 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=ibias dir=in}
T {ibias} -125 14 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vref dir=in}
T {vref} -125 54 0 0 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
T {outp} 125 -26 0 1 0.2 0.2 {}
L 7 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
T {outn} 125 14 0 1 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
