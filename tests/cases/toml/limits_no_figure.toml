# ==============================================================================
# limits_no_figure.toml    Row without a figure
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
name = "isupply"
max  = 6
unit = "mA"
