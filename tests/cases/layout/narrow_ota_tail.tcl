# ==============================================================================
# narrow_ota_tail.tcl    CMFB tail fingers just under the least contact width
# ==============================================================================
ota_tail        {type sg13_hv_nmos  finger_w 0.655  l 0.7    fingers 2}
