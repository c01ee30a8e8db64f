# ==============================================================================
# wide_ota_tail.tcl    CMFB tail fingers wider than the tail row
# ==============================================================================
ota_tail        {type sg13_hv_nmos  finger_w 10.5   l 0.7    fingers 2}
