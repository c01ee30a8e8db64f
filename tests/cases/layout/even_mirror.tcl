# ==============================================================================
# even_mirror.tcl    Tail of 35 fingers, an even row with the diode
# ==============================================================================
tail            {type sg13_hv_nmos  finger_w 10.0   l 0.7    fingers 35}
