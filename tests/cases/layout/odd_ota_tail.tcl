# ==============================================================================
# odd_ota_tail.tcl    CMFB tail of three fingers, no two equal halves
# ==============================================================================
ota_tail        {type sg13_hv_nmos  finger_w 1.0    l 0.7    fingers 3}
