# ==============================================================================
# limits_vod_in_volts.toml    Vod row given in volts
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
min    = 0.3
max    = 0.4
unit   = "V"

[[spec]]
name   = "vcm"
figure = "dc.vcm_v"
min    = 1.0
max    = 1.4
unit   = "V"

[[spec]]
name   = "isupply"
figure = "dc.isupply_ma"
max    = 6
unit   = "mA"
