# ==============================================================================
# table_and_key.toml    Name used as a key and as a table
# ==============================================================================
tolerance = 5

[tolerance]
pm_deg = 5
