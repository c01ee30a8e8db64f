* ==============================================================================
* hierarchy.spice    A call of a subcircuit that is no kit device
* ==============================================================================

.subckt pair vdd vss in out
XMn out in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xbuffer out in vdd vss buffer
.ends pair
