# ==============================================================================
# limits_unknown_key.toml    Row with a misspelt bound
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
mx     = 400
unit   = "mV"
