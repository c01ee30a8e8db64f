# ==============================================================================
# limits_min_above_max.toml    Row with its min above its max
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
min    = 400
max    = 300
unit   = "mV"
