# ==============================================================================
# hex.toml    Hex integer
# ==============================================================================
[[spec]]
name    = "vod_mc"
samples = 0x1e
