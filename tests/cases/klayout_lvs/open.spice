* ==============================================================================
* open.spice    A subcircuit without its .ends
* ==============================================================================

.subckt pair vdd vss in out
XMn out in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
