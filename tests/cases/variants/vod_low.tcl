# ==============================================================================
# vod_low.tcl    Design targets with Vod at the low end of its margin
# ==============================================================================
base            spec/lvds_tx.tcl

vod_mv          325
