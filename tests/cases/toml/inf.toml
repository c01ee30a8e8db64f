# ==============================================================================
# inf.toml    Infinite limit
# ==============================================================================
[[spec]]
name = "zdiff"
max  = inf
