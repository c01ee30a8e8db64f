# ==============================================================================
# crossings.test    Crossing runner: judging, worst picks, parsing, corners
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches crossings.tcl]

set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return ok
}

set limits_path [file join $root signoff lvds_tx.limits.toml]
set rows        [crossings::rows $limits_path]
set printed     [files::slurp [file join $cases crossings_corner.out]]
set names       [dict keys $crossings::figures]
set corner      [crossings::values $printed $names]

# The record of one figure after judging one corner
proc record {values figure} {
    global rows
    foreach record [crossings::judge $rows [dict create one $values]] {
        if {[lindex $record 1] eq $figure} {
            return [lrange $record 2 3]
        }
    }
    error "no record of $figure"
}

# ------------------------------------------------------------------------------
# Made-up corner
# ------------------------------------------------------------------------------
test case-figures {the made-up corner gives every figure with its count of values} -body {
    lmap figure $names {llength [dict get $corner $figure]}
} -result {2 2 2 2 4 4 4}

test case-passes {the made-up corner passes every limit} -body {
    lmap record [crossings::judge $rows [dict create one $corner]] {lindex $record 3}
} -result {pass pass pass pass pass - pass}

test limits-read {the limits come from the limits file} -body {
    lmap figure $names {crossings::limit_text [dict get $rows $figure]}
} -result {{300 to 400 mV} {1.0 to 1.4 V} {at most 6 mA} {at least 1000 ohm} {at least 40 dB} none {at least 60 deg}}

# ------------------------------------------------------------------------------
# Limit sides
# ------------------------------------------------------------------------------
foreach {name figure value verdict} {
    vod-min-inside   vod_mv  300.1  pass
    vod-min-past     vod_mv  299.9  FAIL
    vod-max-inside   vod_mv  399.9  pass
    vod-max-past     vod_mv  400.1  FAIL
    pm-min-inside    pm_deg  60.1   pass
    pm-min-past      pm_deg  59.9   FAIL
} {
    test $name "$figure at $value in one of its values" -body {
        set values $corner
        dict set values $figure [lreplace [dict get $values $figure] end end $value]
        record $values $figure
    } -result [list $value $verdict]
}

# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------
foreach {name figure values worst} {
    states-vod-forward   vod_mv  {352 398}  398
    states-vod-backward  vod_mv  {398 352}  398
    states-pm-forward    pm_deg  {75 65}    65
    states-pm-backward   pm_deg  {65 75}    65
} {
    test $name "the worst of $values in $figure" -body {
        crossings::worst [dict get $rows $figure] $values
    } -result $worst
}

foreach {name figure first second picked} {
    corners-vod-forward   vod_mv  302  397  {one vod_mv 302 pass}
    corners-vod-backward  vod_mv  397  302  {two vod_mv 302 pass}
    corners-pm-forward    pm_deg  75   65   {two pm_deg 65 pass}
    corners-pm-backward   pm_deg  65   75   {one pm_deg 65 pass}
} {
    test $name "the worst corner of $figure with $first at one and $second at two" -body {
        set one $corner
        set two $corner
        dict set one $figure [lrepeat [llength [dict get $corner $figure]] $first]
        dict set two $figure [lrepeat [llength [dict get $corner $figure]] $second]
        set records [crossings::judge $rows [dict create one $one two $two]]
        foreach record [crossings::worst_corners $rows $records] {
            if {[lindex $record 1] eq $figure} {
                set pick $record
            }
        }
        set pick
    } -result $picked
}

# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------
test missing-figure {a figure that no line gives fails} -body {
    record [crossings::values [regsub -all -line {^ugf_mhz = .*\n} $printed {}] $names] ugf_mhz
} -result {missing FAIL}

test missing-value {a loop figure with three values of four fails} -body {
    record [crossings::values [regsub -line {^pm_deg = 79.37\n} $printed {}] $names] pm_deg
} -result {missing FAIL}

test missing-worst-corner {a missing figure is the worst corner of its figure} -body {
    set one [crossings::values [regsub -all -line {^zdiff_ohm = .*\n} $printed {}] $names]
    set two $corner
    dict set two zdiff_ohm {900 900}
    set records [crossings::judge $rows [dict create one $one two $two]]
    lsearch -inline -index 1 [crossings::worst_corners $rows $records] zdiff_ohm
} -result {one zdiff_ohm missing FAIL}

test garbled-number {a garbled number fails} -body {
    outcome {crossings::values [string map {{vod_mv = 352.2} {vod_mv = 352.x2}} $printed] $names}
} -result {error: crossings: unparsed line: vod_mv = 352.x2}

test garbled-form {a figure line without its equals sign fails} -body {
    outcome {crossings::values [string map {{vcm_v = 1.1988} {vcm_v 1.1988}} $printed] $names}
} -result {error: crossings: unparsed line: vcm_v 1.1988}

test ngspice-error {an error that ngspice prints fails} -body {
    outcome {crossings::values "Error: no such vector vtest#branch\n$printed" $names}
} -result {error: crossings: ngspice reported: Error: no such vector vtest#branch}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
test deck-dc {the dc deck takes the header, the netlist and the parameters in place of its kit lines and vdd} -body {
    set header [crossings::header [dict create process ss vdd 3.6 temp -40 res bcs cap bcs] $scratch 0]
    set text [crossings::deck [file join $root benches dc.sp] $header /extracted/lvds_tx.spice /variant/lvds_tx.sizes.tcl]
    list [regexp -all -line {^\.lib} $text] [regexp -all -line {^\.param vdd} $text] \
        [regexp -all -line -inline {^\.include .*$} $text]
} -result [list 0 0 [list ".include [file join $scratch header.spice]" {.include /extracted/lvds_tx.spice} \
                        {.include /variant/lvds_tx.bench.sp}]]

test deck-unknown-form {a deck without its three kit lines fails} -body {
    set deck [file join $scratch two_libs.sp]
    files::spit $deck [regsub -line {^\.lib cornerCAP.*$} [files::slurp [file join $root benches dc.sp]] {}]
    outcome {crossings::deck $deck header.spice netlist.spice lvds_tx.sizes.tcl}
} -match glob -result {error: crossings: * holds 2 lines matching *.lib*, not 3}

# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------
set limits_corners [dict get [spec::limits $limits_path] corners]

test table-size {the table holds twelve corners with distinct names} -body {
    set corners [crossings::corners]
    list [llength $corners] [llength [lsort -unique [lmap corner $corners {dict get $corner name}]]]
} -result {12 12}

test table-no-limits-corner {no crossing corner equals a limits corner} -body {
    crossings::overlaps [crossings::corners] $limits_corners
} -result {}

test table-overlap-found {a corner equal to sf_cold in other number forms is found} -body {
    crossings::overlaps [list [dict create name copy process sf vdd 3 temp -40.0 res typ cap typ]] $limits_corners
} -result {{copy = sf_cold}}

cleanupTests
