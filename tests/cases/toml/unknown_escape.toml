# ==============================================================================
# unknown_escape.toml    String with an escape outside the subset
# ==============================================================================
[[spec]]
name  = "vod"
about = "across \u03a9"
