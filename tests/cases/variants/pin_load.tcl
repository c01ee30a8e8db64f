# ==============================================================================
# pin_load.tcl    Design targets with four times the pin capacitance
# ==============================================================================
base            spec/lvds_tx.tcl

pin_pf          8
