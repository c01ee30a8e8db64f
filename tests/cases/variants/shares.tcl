# ==============================================================================
# shares.tcl    Design targets with a larger share of headroom for the top
# ==============================================================================
base            spec/lvds_tx.tcl

rules {
    tail_share              0.4
    top_share               0.35
}
