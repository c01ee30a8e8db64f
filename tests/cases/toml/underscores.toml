# ==============================================================================
# underscores.toml    Number with underscores
# ==============================================================================
[[spec]]
name = "zdiff"
min  = 1_000
