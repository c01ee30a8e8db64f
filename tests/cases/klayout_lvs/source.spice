* ==============================================================================
* source.spice    A voltage source inside the subcircuit
* ==============================================================================

.subckt pair vdd vss in out
XMn out in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Vsupply vdd vss 3.3
.ends pair
