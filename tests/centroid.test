# ==============================================================================
# centroid.test    Centroid check on small arrays and on the block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests centroid]
set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
source [file join $root alavex files.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Exit code and output of the check on a GDS
proc check {gds args} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root checks centroid.py] $gds {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A case drawn by the case writer, then checked
proc drawn {name args} {
    global root python scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $root tests cases centroid_cases.py] $name $gds
    return [check $gds {*}$args]
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# ------------------------------------------------------------------------------
# Small arrays
# ------------------------------------------------------------------------------
test centred {the diode between two tail fingers passes at offset 0} -body {
    set result [drawn centred --groups mirror]
    list [lindex $result 0] [lines $result "centroid  mirror *"]
} -result {0 {{centroid  mirror    diode against tail                    0.0000 um  pass}}}

test moved {the diode moved by one finger pitch prints the pitch and fails} -body {
    set result [drawn moved --groups mirror]
    list [lindex $result 0] [llength [lines $result "*diode against tail*1.7000 um  fail"]] \
        [llength [lines $result "*centroids 1.700 um apart, more than 0.05 um"]]
} -result {1 1 1}

test just-under {an offset of 0.045 um passes} -body {
    set result [drawn under --groups mirror]
    list [lindex $result 0] [llength [lines $result "*0.0450 um  pass"]]
} -result {0 1}

test just-over {an offset of 0.055 um fails} -body {
    set result [drawn over --groups mirror]
    list [lindex $result 0] [llength [lines $result "*0.0550 um  fail"]]
} -result {1 1}

test no-dummy {a row without its end dummy fails} -body {
    set result [drawn no_dummy --groups mirror]
    list [lindex $result 0] [lines $result "*no dummy*"]
} -result {1 {{centroid  mirror    a row at y 0.000 um has no dummy at its right end}}}

test worst-mirror {of two unequal offsets the mirror's larger one is the worst} -body {
    lines [drawn mirror_worst --groups mirror,pair] "worst *"
} -result {{worst  mirror  0.4000 um  limit 0.05 um}}

test worst-pair {the same offsets the other way round give the pair as the worst} -body {
    lines [drawn pair_worst --groups mirror,pair] "worst *"
} -result {{worst  pair  0.4000 um  limit 0.05 um}}

test group-missing {a group that the GDS does not hold fails} -body {
    set result [drawn centred --groups mirror,pair]
    list [lindex $result 0] [lines $result "*no fingers*"]
} -result {1 {{centroid  pair      no fingers of pair_sense}}}

test positions {the position list holds every finger of the mirror} -body {
    set path [file join $scratch centred.positions]
    drawn centred --groups mirror --positions $path
    set roles {}
    foreach line [split [files::slurp $path] \n] {
        if {$line ne "" && ![string match "#*" $line]} {
            lappend roles [lindex $line 0]
        }
    }
    lsort $roles
} -result {diode tail tail}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing GDS fails} -body {
    check [file join $scratch no_such.gds]
} -match glob -result {1 {centroid: cannot read */no_such.gds}}

test empty {a GDS without transistors fails} -body {
    drawn empty
} -match glob -result {1 {centroid: */empty.gds holds no transistor}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    check $path
} -match glob -result {1 {centroid: */garbled.gds is not a GDS file*}}

test unknown-group {a group that the check does not know fails} -body {
    check [file join $scratch centred.gds] --groups quad
} -result {1 {centroid: no matched group quad}}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
test block {every group of the drawn block passes} -body {
    set result [check [file join $root build gds lvds_tx.gds]]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  5 pass, 0 fail}}}

cleanupTests
