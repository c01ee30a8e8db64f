# ==============================================================================
# limits_no_supply_row.toml    Limits without a supply current row
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "vod"
figure = "dc.vod_mv"
min    = 300
max    = 400
unit   = "mV"

[[spec]]
name   = "vcm"
figure = "dc.vcm_v"
min    = 1.0
max    = 1.4
unit   = "V"
