# ==============================================================================
# duplicate_key.toml    Key given twice in one table
# ==============================================================================
[[corner]]
name    = "tt"
vdd     = 3.3
name    = "ff"
