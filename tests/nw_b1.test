# ==============================================================================
# nw_b1.test    NW.b1 check on small wells and on the block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests nw_b1]
set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
source [file join $root alavex files.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Exit code and output of the check on a GDS
proc check {gds} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root checks nw_b1.py] $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A case drawn by the case writer, then checked
proc drawn {name} {
    global root python scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $root tests cases nw_b1_cases.py] $name $gds
    return [check $gds]
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# ------------------------------------------------------------------------------
# Spaces at the limit
# ------------------------------------------------------------------------------
test under {wells on different nets 1.79 um apart fail} -body {
    set result [drawn under]
    list [lindex $result 0] [lines $result "nw_b1  violation *"]
} -result {1 {{nw_b1  violation  1.790 um between ptop and vdd at (3.895, 0.000), less than 1.8 um}}}

test limit {wells on different nets exactly 1.8 um apart pass} -body {
    set result [drawn limit]
    list [lindex $result 0] [lines $result "nw_b1  least *"] [lines $result "nw_b1  violation *"]
} -result {0 {{nw_b1  least  1.800 um between ptop and vdd at (3.900, 0.000)}} {}}

test over {wells on different nets 1.81 um apart pass} -body {
    set result [drawn over]
    list [lindex $result 0] [lines $result "nw_b1  least *"]
} -result {0 {{nw_b1  least  1.810 um between ptop and vdd at (3.905, 0.000)}}}

test corner-near {corners 1.2 um apart on both axes are 1.697 um apart and fail} -body {
    set result [drawn corner_near]
    list [lindex $result 0] [lines $result "nw_b1  violation *"]
} -result {1 {{nw_b1  violation  1.697 um between ptop and vdd at (3.600, 3.600), less than 1.8 um}}}

test corner-far {corners 1.3 um apart on both axes are 1.838 um apart and pass} -body {
    set result [drawn corner_far]
    list [lindex $result 0] [lines $result "nw_b1  least *"]
} -result {0 {{nw_b1  least  1.838 um between ptop and vdd at (3.650, 3.650)}}}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
test same-net {two vdd wells 1.0 um apart pass, the ptop well 2.5 um away is the least} -body {
    set result [drawn same_net]
    list [lindex $result 0] [lines $result "nw_b1  least *"] [lines $result "summary *"]
} -result {0 {{nw_b1  least  2.500 um between ptop and vdd at (8.250, 0.000)}} {{summary  3 n-wells on 2 nets, 2 pairs on different nets, 0 violations, limit 1.8 um}}}

test least-right {of the spaces 2.5 and 2.0 um the right one is the least} -body {
    lines [drawn least_right] "nw_b1  least *"
} -result {{nw_b1  least  2.000 um between ptop and vdd at (9.500, 0.000)}}

test least-left {of the spaces 2.0 and 2.5 um the left one is the least} -body {
    lines [drawn least_left] "nw_b1  least *"
} -result {{nw_b1  least  2.000 um between ptop and vdd at (4.000, 0.000)}}

test channel {a PMOS channel keeps its well on vdd apart from the ptop well of its drain} -body {
    set result [drawn channel]
    list [lindex $result 0] [lines $result "nw_b1  violation *"]
} -result {1 {{nw_b1  violation  1.000 um between ptop and vdd at (6.500, 0.000), less than 1.8 um}}}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing GDS fails} -body {
    check [file join $scratch no_such.gds]
} -match glob -result {1 {nw_b1: cannot read */no_such.gds}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    check $path
} -match glob -result {1 {nw_b1: */garbled.gds is not a GDS file*}}

test empty {a GDS without shapes fails} -body {
    drawn empty
} -match glob -result {1 {nw_b1: */empty.gds holds no n-well}}

test no-well {a GDS with ties but no n-well fails} -body {
    drawn no_well
} -match glob -result {1 {nw_b1: */no_well.gds holds no n-well}}

test one-net {a GDS whose wells are all on one net fails, as nothing is measured} -body {
    drawn one_net
} -match glob -result {1 {nw_b1: */one_net.gds holds all its 2 n-wells on net vdd, so no space was measured}}

test two-tops {a GDS with two top cells fails} -body {
    drawn two_tops
} -match glob -result {1 {nw_b1: */two_tops.gds holds 2 top cells, not one}}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
test block {the drawn block passes} -body {
    set result [check [file join $root build gds lvds_tx.gds]]
    puts [join [lines $result "nw_b1  least *"] \n]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  4 n-wells on 2 nets, 3 pairs on different nets, 0 violations, limit 1.8 um}}}

cleanupTests
