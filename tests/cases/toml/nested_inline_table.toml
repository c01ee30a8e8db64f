# ==============================================================================
# nested_inline_table.toml    Inline table inside an inline table
# ==============================================================================
[[spec]]
name = "phase_margin"
at   = {line = {near_pf = 0.85}}
