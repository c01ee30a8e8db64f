# ==============================================================================
# faults.tcl    Deliberate test bugs in the model's parameters
# ==============================================================================
# Each entry is a deliberate test bug, planted by tests/model.test in a copy
# of models/lvds_tx.spice. It scales one parameter or sets it, runs the
# benches named at tt and names the figure of the model check that must miss.
# Halving the Miller capacitor doubles the unity-gain frequency of the
# model's CMFB and leaves its gain at 1 Hz as it is.

tail_double       {change {scale tail_ratio      2.0}  benches {dc}        misses vod}
edge_double       {change {scale switch_edge     2.0}  benches {zcm prbs}  misses eye_height_5g_mv}
delay_double      {change {scale predriver_delay 2.0}  benches {zcm prbs}  misses far_delay_5g_ns}
ugf_double        {change {scale miller_cap      0.5}  benches {zcm prbs}  misses zcm_1m_ohm}
polarity_swapped  {change {set   polarity       -1.0}  benches {dc}        misses vod}
