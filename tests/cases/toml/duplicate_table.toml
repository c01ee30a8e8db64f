# ==============================================================================
# duplicate_table.toml    Table header given twice
# ==============================================================================
[tolerance]
pm_deg = 5

[tolerance]
vcm_mv = 20
