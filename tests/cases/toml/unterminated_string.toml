# ==============================================================================
# unterminated_string.toml    String without its closing quote
# ==============================================================================
[[spec]]
name  = "vod"
about = "differential output voltage
