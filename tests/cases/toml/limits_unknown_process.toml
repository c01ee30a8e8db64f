# ==============================================================================
# limits_unknown_process.toml    Corner with a passive corner as its process
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "typ_cold"
process = "typ"
vdd     = 3.0
temp    = -40

[[spec]]
name   = "vod"
figure = "dc.vod_mv"
min    = 300
max    = 400
unit   = "mV"
