# ==============================================================================
# limits_no_vdd.toml    Corner without a supply
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
temp    = -40

[[spec]]
name   = "vod"
figure = "dc.vod_mv"
min    = 300
max    = 400
unit   = "mV"
