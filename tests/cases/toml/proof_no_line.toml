# ==============================================================================
# proof_no_line.toml    Point without its line values
# ==============================================================================
[[point]]
name    = "typical"
process = "tt"
vdd     = [3.0, 3.3, 3.6]
temp    = [-40, 27, 125]

[tolerance]
itail_pct = 5
vcm_mv    = 20
gain_db   = 3
ugf_pct   = 20
pm_deg    = 5
zdiff_pct = 20
