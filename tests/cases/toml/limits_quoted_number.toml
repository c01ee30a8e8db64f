# ==============================================================================
# limits_quoted_number.toml    Limit given as a string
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
max    = "400"
unit   = "mV"
