# ==============================================================================
# empty_key.toml    Value without a key
# ==============================================================================
kit = "ihp-sg13g2"
= 3
