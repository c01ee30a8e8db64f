# ==============================================================================
# table_and_array.toml    Name used as an array of tables and as a table
# ==============================================================================
[[point]]
name = "typical"

[point]
name = "slow_cold"
