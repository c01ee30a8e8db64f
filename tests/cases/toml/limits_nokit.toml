# ==============================================================================
# limits_nokit.toml    Limits naming a kit that is not installed
# ==============================================================================
kit = "nokit"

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
