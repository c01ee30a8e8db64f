# ==============================================================================
# unterminated_inline_table.toml    Inline table without its closing brace
# ==============================================================================
[[spec]]
name = "loop_gain"
at   = {line = [0, 1]
