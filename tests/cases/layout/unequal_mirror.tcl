# ==============================================================================
# unequal_mirror.tcl    Tail fingers of half the diode width
# ==============================================================================
tail            {type sg13_hv_nmos  finger_w 5.0    l 0.7    fingers 36}
