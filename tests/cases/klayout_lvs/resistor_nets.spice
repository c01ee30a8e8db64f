* ==============================================================================
* resistor_nets.spice    An rhigh with two nets where it takes three
* ==============================================================================

.subckt pair vdd vss in out
XRload out vdd rhigh w=1u l=13.39u
.ends pair
