# ==============================================================================
# narrow_pair.tcl    CMFB pair fingers too narrow for its gate lines
# ==============================================================================
ota_pair        {type sg13_hv_nmos  finger_w 4.0    l 0.45   fingers 2}
