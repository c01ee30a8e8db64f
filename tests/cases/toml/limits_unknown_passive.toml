# ==============================================================================
# limits_unknown_passive.toml    Corner with a MOS corner as its resistor corner
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "ss"

[[spec]]
name   = "vod"
figure = "dc.vod_mv"
min    = 300
max    = 400
unit   = "mV"
