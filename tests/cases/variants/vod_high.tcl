# ==============================================================================
# vod_high.tcl    Design targets with Vod at the high end of its margin
# ==============================================================================
base            spec/lvds_tx.tcl

vod_mv          375
