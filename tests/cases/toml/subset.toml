# ==============================================================================
# subset.toml    Every form of the TOML subset
# ==============================================================================
title    = "quote \" backslash \\ newline \n tab \t # not a comment"
count    = -40      # comment after a value
positive = +5
decimal  = 3.0
exponent = -2.5e-3
upper    = 1E6
yes      = true
no       = false
empty    = []
words    = ["a b", "c"]
trailing = [1, 2,]

# Full-line comment
[tolerance]
pm_deg = 5

[[point]]
name = "first"
at   = {line = [0, 1], ui_ns = 2.5, label = "x"}

[[point]]
name = "second"
at   = {}
