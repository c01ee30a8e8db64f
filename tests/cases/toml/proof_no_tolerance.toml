# ==============================================================================
# proof_no_tolerance.toml    Tolerances without the phase margin
# ==============================================================================
[[point]]
name    = "typical"
process = "tt"
vdd     = [3.0, 3.3, 3.6]
temp    = [-40, 27, 125]
line    = [0, 1]

[tolerance]
itail_pct = 5
vcm_mv    = 20
gain_db   = 3
ugf_pct   = 20
zdiff_pct = 20
