# ==============================================================================
# leading_zero.toml    Integer with a leading zero
# ==============================================================================
[[spec]]
name    = "vod_mc"
samples = 030
