# ==============================================================================
# single_quoted.toml    Literal string in single quotes
# ==============================================================================
kit = 'ihp-sg13g2'
