* ==============================================================================
* two_subcircuits.spice    Two subcircuits where the deck's input holds one
* ==============================================================================

.subckt pair vdd vss in out
XMn out in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends pair

.subckt other vdd vss in out
XMp out in vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
.ends other
