# ==============================================================================
# comments_only.toml    File with comments and no keys
# ==============================================================================

# nothing else
