# ==============================================================================
# bare_word.toml    String value without quotes
# ==============================================================================
[[corner]]
name    = "tt"
process = tt
