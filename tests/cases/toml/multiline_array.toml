# ==============================================================================
# multiline_array.toml    Array continued on the next line
# ==============================================================================
[[point]]
name = "typical"
vdd  = [3.0,
        3.3]
