# ==============================================================================
# half_micron_ota_tail.tcl    CMFB tail fingers of 0.5 um, too narrow to contact
# ==============================================================================
ota_tail        {type sg13_hv_nmos  finger_w 0.5    l 0.7    fingers 2}
