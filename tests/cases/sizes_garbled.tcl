# ==============================================================================
# sizes_garbled.tcl    Sizes file cut off inside an entry
# ==============================================================================
bias_diode      {type sg13_hv_nmos  finger_w 10.0   l 1.0    fingers 1}
tail            {type sg13_hv_nmos  finger_w 10.0   l 1.0
