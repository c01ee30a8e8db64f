# ==============================================================================
# inline_table_in_array.toml    Array of inline tables
# ==============================================================================
[[spec]]
name = "loop_gain"
at   = [{line = 0}, {line = 1}]
