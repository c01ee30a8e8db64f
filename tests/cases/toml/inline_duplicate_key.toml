# ==============================================================================
# inline_duplicate_key.toml    Key given twice in one inline table
# ==============================================================================
[[spec]]
name = "phase_margin"
at   = {line = 0, line = 1}
