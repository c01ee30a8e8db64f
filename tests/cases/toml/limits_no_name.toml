# ==============================================================================
# limits_no_name.toml    Row without a name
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
figure = "dc.isupply_ma"
max    = 6
unit   = "mA"
