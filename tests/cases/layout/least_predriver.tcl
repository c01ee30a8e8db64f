# ==============================================================================
# least_predriver.tcl    Every predriver device as one finger of the least width
# ==============================================================================
pre_first_n     {type sg13_hv_nmos  finger_w 0.66   l 0.45   fingers 1}
pre_first_p     {type sg13_hv_pmos  finger_w 0.66   l 0.4    fingers 1}
pre_pgate_n     {type sg13_hv_nmos  finger_w 0.66   l 0.45   fingers 1}
pre_pgate_p     {type sg13_hv_pmos  finger_w 0.66   l 0.4    fingers 1}
pre_ngate_n     {type sg13_hv_nmos  finger_w 0.66   l 0.45   fingers 1}
pre_ngate_p     {type sg13_hv_pmos  finger_w 0.66   l 0.4    fingers 1}
