# ==============================================================================
# limits_order_narrow_first.toml    Two vod rows, the narrower one first
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "vod_narrow"
figure = "dc.vod_mv"
min    = 300
max    = 400
unit   = "mV"

[[spec]]
name   = "vod_wide"
figure = "dc.vod_mv"
min    = 250
max    = 450
unit   = "mV"

[[spec]]
name   = "vcm"
figure = "dc.vcm_v"
min    = 1.0
max    = 1.4
unit   = "V"

[[spec]]
name   = "isupply"
figure = "dc.isupply_ma"
max    = 6
unit   = "mA"
