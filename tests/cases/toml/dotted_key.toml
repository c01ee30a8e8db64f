# ==============================================================================
# dotted_key.toml    Dotted key
# ==============================================================================
[[spec]]
name    = "loop_gain"
at.line = 1
