* ==============================================================================
* continued.spice    Continuation lines and one device of each kind
* ==============================================================================

.subckt pair vdd vss in out
XMn out in vss vss sg13_hv_nmos
+ w=4u l=0.45u ng=1
XMp out in vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XRload out vdd vss rhigh w=1u l=13.39u
XCload out vss cap_cmim w=25.6u l=25.6u
.ends pair
