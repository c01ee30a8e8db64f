# ==============================================================================
# nested_array.toml    Array inside an array
# ==============================================================================
[[point]]
name = "typical"
line = [0, [1, 2]]
