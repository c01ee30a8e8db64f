# ==============================================================================
# date.toml    Date value
# ==============================================================================
kit  = "ihp-sg13g2"
date = 2024-01-31
