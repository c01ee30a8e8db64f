# ==============================================================================
# trailing_text.toml    Unit written after a number
# ==============================================================================
[[spec]]
name = "vod"
max  = 400 mV
