# ==============================================================================
# spec.test    TOML subset, limits and proof reader tests
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases toml]
source [file join $root alavex spec.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    global cases
    return [file join $cases $name]
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc named {entries name} {
    foreach entry $entries {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no entry named $name"
}

set limits [spec::limits [file join $root signoff lvds_tx.limits.toml]]
set proof  [spec::proof [file join $root sizing proof.limits.toml]]

# ------------------------------------------------------------------------------
# Locked limits file
# ------------------------------------------------------------------------------
test limits-counts {the limits file holds 11 corners and 15 rows} -body {
    list [llength [dict get $limits corners]] [llength [dict get $limits rows]]
} -result {11 15}

test limits-kit {the limits file names the installed kit} -body {
    dict get $limits kit
} -result ihp-sg13g2

test limits-ss-cold {ss_cold is at -40 C with the wcs resistors} -body {
    set corner [named [dict get $limits corners] ss_cold]
    list [dict get $corner temp] [dict get $corner res] [dict get $corner vdd]
} -result {-40 wcs 3.0}

test limits-typical-passives {a corner without res or cap takes typ} -body {
    set corner [named [dict get $limits corners] sf_cold]
    list [dict get $corner res] [dict get $corner cap]
} -result {typ typ}

test limits-vod {the vod row has max 400 mV} -body {
    set row [named [dict get $limits rows] vod]
    list [dict get $row max] [dict get $row unit] [dict get $row stretch] [dict get $row samples]
} -result {400 mV 0 0}

test limits-phase-margin {the phase margin row is taken at line 0 and 1} -body {
    dict get [named [dict get $limits rows] phase_margin] at
} -result {line {0 1}}

test limits-one-side {the isupply row gives a max and no min} -body {
    dict exists [named [dict get $limits rows] isupply] min
} -result 0

test limits-stretch {the zcm row is a stretch row} -body {
    dict get [named [dict get $limits rows] zcm] stretch
} -result 1

test limits-samples {the vod_mc row asks for 30 samples} -body {
    dict get [named [dict get $limits rows] vod_mc] samples
} -result 30

# ------------------------------------------------------------------------------
# Locked proof file
# ------------------------------------------------------------------------------
test proof-counts {the proof file holds 3 points} -body {
    llength [dict get $proof points]
} -result 3

test proof-typical {the typical point runs three supplies} -body {
    dict get [named [dict get $proof points] typical] vdd
} -result {3.0 3.3 3.6}

test proof-slow-cold {the slow_cold point is ss at -40 C on both lines} -body {
    set point [named [dict get $proof points] slow_cold]
    list [dict get $point process] [dict get $point temp] [dict get $point line]
} -result {ss -40 {0 1}}

test proof-phase-margin {the phase margin tolerance is 5 deg} -body {
    dict get $proof tolerances pm_deg
} -result 5

test proof-tolerances {the proof file gives every tolerance} -body {
    dict keys [dict get $proof tolerances]
} -result {itail_pct vcm_mv gain_db ugf_pct pm_deg zdiff_pct}

# ------------------------------------------------------------------------------
# Every form of the subset
# ------------------------------------------------------------------------------
test subset {every form of the subset reads to its value} -body {
    spec::toml [case subset.toml]
} -result [dict create \
    title     "quote \" backslash \\ newline \n tab \t # not a comment" \
    count     -40 \
    positive  +5 \
    decimal   3.0 \
    exponent  -2.5e-3 \
    upper     1E6 \
    yes       1 \
    no        0 \
    empty     {} \
    words     {{a b} c} \
    trailing  {1 2} \
    tolerance {pm_deg 5} \
    point     {{name first at {line {0 1} ui_ns 2.5 label x}} {name second at {}}}]

# ------------------------------------------------------------------------------
# Just outside the subset, each with its line
# ------------------------------------------------------------------------------
foreach {file line message} {
    duplicate_key.toml                7  "duplicate key name, first at line 5"
    duplicate_table.toml              7  "table \\\[tolerance\\\] given twice, first at line 4"
    unterminated_string.toml          6  "unterminated string"
    nested_array.toml                 6  "nested array"
    multiline_array.toml              6  "array not closed on its line*"
    bare_word.toml                    6  "unknown value form: tt"
    underscores.toml                  6  "numbers with underscores *: 1_000"
    date.toml                         5  "dates and times *: 2024-01-31"
    trailing_text.toml                6  "trailing text after the value of max: mV"
    nested_inline_table.toml          6  "nested inline table"
    inline_duplicate_key.toml         6  "duplicate key line in an inline table"
    table_and_key.toml                6  "tolerance is both a key and a table"
    table_and_array.toml              7  "point is both a table and an array of tables*"
    single_quoted.toml                4  "single-quoted strings *"
    hex.toml                          6  "hex, octal and binary numbers *: 0x1e"
    inf.toml                          6  "inf and nan *"
    leading_zero.toml                 6  "numbers with a leading zero *: 030"
    empty_key.toml                    5  "empty key"
    dotted_key.toml                   6  "dotted keys *"
    unknown_escape.toml               6  "escape \\\\u *"
    inline_table_in_array.toml        6  "inline table inside an array"
    unterminated_inline_table.toml    6  "inline table not closed on its line"
    bad_header.toml                   4  "table header outside the subset: *"
} {
    test subset-[file rootname $file] "$file fails at line $line" -body {
        outcome {spec::toml [case $file]}
    } -match glob -result "spec: [case $file]:$line: $message"
}

# ------------------------------------------------------------------------------
# Files that are missing or hold nothing
# ------------------------------------------------------------------------------
test missing-file {a missing file fails} -body {
    outcome {spec::toml [case no_such_file.toml]}
} -result "spec: cannot read [case no_such_file.toml]"

test missing-limits {a missing limits file fails} -body {
    outcome {spec::limits [case no_such_file.toml]}
} -result "spec: cannot read [case no_such_file.toml]"

test empty-file {an empty file fails} -body {
    outcome {spec::toml [case empty.toml]}
} -result "spec: [case empty.toml]: holds no keys or tables"

test empty-limits {an empty limits file fails} -body {
    outcome {spec::limits [case empty.toml]}
} -result "spec: [case empty.toml]: holds no keys or tables"

test comments-only {a file of comments alone fails} -body {
    outcome {spec::proof [case comments_only.toml]}
} -result "spec: [case comments_only.toml]: holds no keys or tables"

# ------------------------------------------------------------------------------
# Limits schema
# ------------------------------------------------------------------------------
foreach {file message} {
    limits_nokit.toml               "kit nokit is not installed under *"
    limits_no_bound.toml            "row zdiff has neither min nor max"
    limits_min_above_max.toml       "row vod has min 400 above its max 300"
    limits_unknown_process.toml     "corner typ_cold process is typ, not one of tt, ff, ss, sf, fs"
    limits_unknown_passive.toml     "corner tt res is ss, not one of typ, bcs, wcs"
    limits_no_figure.toml           "row isupply has no figure"
    limits_no_vdd.toml              "corner ss_cold has no vdd"
    limits_no_name.toml             "row 2 has no name"
    limits_row_twice.toml           "two rows named vod"
    limits_corner_twice.toml        "two corners named tt"
    limits_quoted_number.toml       "row vod max is not a number"
    limits_unknown_key.toml         "row vod has unknown key mx"
} {
    test schema-[file rootname $file] "$file is refused" -body {
        outcome {spec::limits [case $file]}
    } -match glob -result "spec: [case $file]: $message"
}

test schema-not-limits {a proof file read as limits is refused} -body {
    outcome {spec::limits [file join $root sizing proof.limits.toml]}
} -match glob -result "spec: *proof.limits.toml: the file has unknown key *"

test schema-two-orders {rows keep the order of the file} -body {
    list [lmap row [dict get [spec::limits [case limits_order_wide_first.toml]] rows] {dict get $row name}] \
         [lmap row [dict get [spec::limits [case limits_order_narrow_first.toml]] rows] {dict get $row name}]
} -result {{vod_wide vod_narrow vcm isupply} {vod_narrow vod_wide vcm isupply}}

# ------------------------------------------------------------------------------
# Proof schema
# ------------------------------------------------------------------------------
test proof-no-tolerance {a proof file without the phase margin tolerance fails} -body {
    outcome {spec::proof [case proof_no_tolerance.toml]}
} -result "spec: [case proof_no_tolerance.toml]: tolerance has no pm_deg"

test proof-no-line {a point without its line values fails} -body {
    outcome {spec::proof [case proof_no_line.toml]}
} -result "spec: [case proof_no_line.toml]: point typical has no line"

test proof-not-proof {a limits file read as a proof file is refused} -body {
    outcome {spec::proof [file join $root signoff lvds_tx.limits.toml]}
} -match glob -result "spec: *lvds_tx.limits.toml: the file has unknown key *"

cleanupTests
