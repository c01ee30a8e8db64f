# ==============================================================================
# bad_header.toml    Dotted table header
# ==============================================================================
[tolerance.loop]
pm_deg = 5
