# ==============================================================================
# spec_check.test    Design targets and their check against the limits
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set engine  [file join $root alavex alavex.tcl]
source $engine

set scratch [file join $root build tests spec]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# The committed targets with keys set, written to the scratch folder
proc variant {name args} {
    global root scratch
    set targets {}
    foreach line [split [files::slurp [file join $root spec lvds_tx.tcl]] \n] {
        if {![regexp {^\s*#} $line]} {
            append targets $line \n
        }
    }
    foreach {keys value} $args {
        if {$value eq "-"} {
            dict unset targets {*}$keys
        } else {
            dict set targets {*}$keys $value
        }
    }
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    dict for {key value} $targets {
        puts $channel [list $key $value]
    }
    close $channel
    return $path
}

proc failures {path} {
    return [dict get [alavex::check $path] failures]
}

proc tightest {path target} {
    foreach line [dict get [alavex::check $path] lines] {
        if {[lindex $line 0] eq $target} {
            return [lindex $line [expr {[lsearch $line row] + 1}]]
        }
    }
}

# Exit code and merged output of the command line
proc run {args} {
    global engine
    set code 0
    if {[catch {exec tclsh $engine {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : $kind}]
    }
    return [list $code $output]
}

# ------------------------------------------------------------------------------
# Committed targets
# ------------------------------------------------------------------------------
test committed-reads {the committed targets read with their tables} -body {
    set design [spec::design [file join $root spec lvds_tx.tcl]]
    list [dict get $design targets vod_mv] [dict get $design targets line series_nh] \
         [llength [dict get $design limits rows]] [llength [dict get $design proof points]]
} -result {350 5 15 3}

test committed-paths {the table paths resolve under the project root} -body {
    set targets [spec::targets [file join $root spec lvds_tx.tcl]]
    list [dict get $targets limits] [dict get $targets proof]
} -result [list [file join $root signoff lvds_tx.limits.toml] [file join $root sizing proof.limits.toml]]

test committed-passes {the committed targets pass the check, exit 0} -body {
    run check [file join $root spec lvds_tx.tcl]
} -match glob -result {0 {vod_mv * tightest row vod * slack 25 mV*}}

test committed-tightest {each target names its tightest row} -body {
    set path [file join $root spec lvds_tx.tcl]
    list [tightest $path vod_mv] [tightest $path vref_v] [tightest $path supply_ma]
} -result {vod vcm isupply}

test committed-requires {a row that no target touches states what it requires} -body {
    lsearch -inline -glob [dict get [alavex::check [file join $root spec lvds_tx.tcl]] lines] phase_margin_mc*
} -match glob -result "phase_margin_mc * at least 65 deg (min 60 plus margin 5)"

# ------------------------------------------------------------------------------
# Vod just inside and just past the vod row
# ------------------------------------------------------------------------------
foreach {name vod_mv missed} {
    high-inside  374.9  {}
    high-past    375.1  "check: vod_mv 375.1 mV plus its margin of 25 mV is above the max 400 mV of row vod"
    low-inside   325.1  {}
    low-past     324.9  "check: vod_mv 324.9 mV minus its margin of 25 mV is below the min 300 mV of row vod"
} {
    test vod-$name "vod_mv $vod_mv against the vod row" -body {
        lindex [failures [variant vod_$name vod_mv $vod_mv]] 0
    } -result $missed
}

test vod-past-exit {vod_mv 375.1 exits 1 and names the row} -body {
    run check [variant vod_exit vod_mv 375.1]
} -match glob -result {1 *check: vod_mv 375.1 mV plus its margin of 25 mV is above the max 400 mV of row vod*}

test vod-outside {a target outside the row fails whatever the margin} -body {
    lindex [failures [variant vod_outside vod_mv 410 {margin vod} 0 {margin vod_mc} 0]] 0
} -result "check: vod_mv 410 mV is above the max 400 mV of row vod"

test vod-both-rows {the target past the limit fails every row that it touches} -body {
    llength [failures [variant vod_both vod_mv 375.1]]
} -result 2

test vref-inside {vref_v with its margin exactly on the vcm limit passes} -body {
    failures [variant vref_edge vref_v 1.3]
} -result {}

test supply-past {a supply estimate past the isupply row fails} -body {
    lindex [failures [variant supply_past ibias_ua 2500]] 0
} -result "check: supply_ma 6 mA plus its margin of 1 mA is above the max 6 mA of row isupply"

# ------------------------------------------------------------------------------
# Tightest row in both orders of the file
# ------------------------------------------------------------------------------
test order-wide-first {the narrower row is named when the wider comes first} -body {
    tightest [file join $cases targets_order_wide_first.tcl] vod_mv
} -result vod_narrow

test order-narrow-first {the narrower row is named when it comes first} -body {
    tightest [file join $cases targets_order_narrow_first.tcl] vod_mv
} -result vod_narrow

# ------------------------------------------------------------------------------
# Targets that cannot be checked
# ------------------------------------------------------------------------------
test garbled {a targets file cut off inside the margins fails} -body {
    outcome {alavex::check [file join $cases targets_garbled.tcl]}
} -result "spec: [file join $cases targets_garbled.tcl] is not a dict of design targets"

test garbled-exit {a garbled targets file exits 1} -body {
    run check [file join $cases targets_garbled.tcl]
} -match glob -result {1 {spec: * is not a dict of design targets*}}

test no-margin {a targets file without a margin for a binding row fails} -body {
    outcome {alavex::check [file join $cases targets_no_margin.tcl]}
} -match glob -result "spec: * no margin for row phase_margin"

test missing-file {a missing targets file fails} -body {
    run check [file join $cases targets_no_such_file.tcl]
} -match glob -result {1 {spec: cannot read *targets_no_such_file.tcl*}}

test usage {an unknown command fails with the usage} -body {
    run chek [file join $root spec lvds_tx.tcl]
} -match glob -result {1 {usage: tclsh alavex/alavex.tcl check TARGETS*}}

test unit-differs {a row in another unit than its target fails} -body {
    outcome {alavex::check [variant vod_in_volts limits tests/cases/toml/limits_vod_in_volts.toml \
        margin {vod 0.025 vcm 0.1 isupply 1}]}
} -match glob -result "check: row vod of *limits_vod_in_volts.toml is in V, the target vod_mv in mV"

test untouched-target {a target that touches no row fails} -body {
    outcome {alavex::check [variant no_supply_row limits tests/cases/toml/limits_no_supply_row.toml \
        margin {vod 25 vcm 0.1}]}
} -match glob -result "check: no row of *limits_no_supply_row.toml holds dc.isupply_ma or prbs.isupply_ma for the target supply_ma"

foreach {name keys value message} {
    missing-key       vod_mv                    -        "spec: * no key vod_mv"
    garbled-number    vod_mv                    35O      "spec: * vod_mv = 35O is not a positive number"
    octal-number      load_ohm                  0100     "spec: * load_ohm = 0100 is not a positive number"
    zero-load         load_ohm                  0        "spec: * load_ohm = 0 is not a positive number"
    unknown-key       pin_capacitance           2        "spec: * unknown key pin_capacitance"
    line-missing      {line far_load_ohm}       -        "spec: * line has no far_load_ohm"
    negative-margin   {margin vod}              -1       "spec: * margin vod = -1 is not a number at or above zero"
    garbled-margin    {margin vod}              25mV     "spec: * margin vod = 25mV is not a number at or above zero"
    unknown-row       {margin phase_mrgin}      5        "spec: * margin for phase_mrgin, which is no row of *lvds_tx.limits.toml"
    stretch-margin    {margin zse}              5        "spec: * margin for zse, a stretch row, which takes none"
    absolute-limits   limits                    /tmp/x   "spec: * limits = /tmp/x is not one path relative to the project root"
    missing-limits    limits                    tests/cases/no_such.toml   "spec: cannot read *no_such.toml"
    limits-nokit      limits                    tests/cases/toml/limits_nokit.toml   "spec: * kit nokit is not installed under *"
    proof-garbled     proof                     tests/cases/toml/proof_no_line.toml  "spec: * point typical has no line"
} {
    test targets-$name "targets with $keys = $value fail" -body {
        outcome {alavex::check [variant $name $keys $value]}
    } -match glob -result $message
}

# ------------------------------------------------------------------------------
# Variants on a base
# ------------------------------------------------------------------------------
# A small targets file on the committed base, written to the scratch folder
proc on_base {name text} {
    global scratch
    set path [file join $scratch $name.tcl]
    files::spit $path $text
    return $path
}

test base-scalar {a variant replaces a number of its base and keeps the rest} -body {
    set targets [spec::targets [file join $cases variants vod_low.tcl]]
    list [dict get $targets vod_mv] [dict get $targets load_ohm] [dict get $targets rules fanout] \
        [dict get $targets margin vod]
} -result {325 100 4 25}

test base-members {a variant replaces rules one by one} -body {
    set targets [spec::targets [file join $cases variants shares.tcl]]
    list [dict get $targets rules tail_share] [dict get $targets rules top_share] \
        [dict get $targets rules pair_gm_id] [dict size [dict get $targets rules]]
} -result {0.4 0.35 15 15}

test base-passes {every variant passes the targets check} -body {
    lmap name {vod_low vod_high pin_load shares} {
        llength [failures [file join $cases variants $name.tcl]]
    }
} -result {0 0 0 0}

test base-chain {a base that names a base itself fails} -body {
    set first [on_base chain_first "base spec/lvds_tx.tcl\nvod_mv 340\n"]
    set second [on_base chain_second "base [string range $first [string length $root/] end]\nvod_mv 330\n"]
    outcome {spec::targets $second}
} -match glob -result "spec: *chain_first.tcl: unknown key base"

test base-absolute {a base given as an absolute path fails} -body {
    outcome {spec::targets [on_base base_absolute "base /tmp/x\nvod_mv 340\n"]}
} -match glob -result "spec: *base_absolute.tcl: base = /tmp/x is not one path relative to the project root"

test base-missing {a base that does not exist fails} -body {
    outcome {spec::targets [on_base base_missing "base tests/cases/no_such_base.tcl\nvod_mv 340\n"]}
} -match glob -result "spec: cannot read *no_such_base.tcl"

test base-unknown-rule {a variant with an unknown rule fails} -body {
    outcome {spec::targets [on_base base_unknown_rule "base spec/lvds_tx.tcl\nrules {tail_shar 0.4}\n"]}
} -match glob -result "spec: *base_unknown_rule.tcl: rules has unknown key tail_shar*"

test base-past-row {a variant whose Vod passes the row with its margin fails the check} -body {
    failures [on_base base_past_row "base spec/lvds_tx.tcl\nvod_mv 375.1\n"]
} -match glob -result "*vod_mv 375.1 mV plus its margin of 25 mV is above the max 400 mV of row vod*"

cleanupTests
