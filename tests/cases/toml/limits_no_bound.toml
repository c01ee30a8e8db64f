# ==============================================================================
# limits_no_bound.toml    Row with neither min nor max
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
name   = "zdiff"
figure = "zdiff.zdiff_ohm"
unit   = "ohm"
