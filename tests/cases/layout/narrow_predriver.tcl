# ==============================================================================
# narrow_predriver.tcl    Last NMOS of the chain just under the least width
# ==============================================================================
pre_ngate_n     {type sg13_hv_nmos  finger_w 0.655  l 0.45   fingers 1}
