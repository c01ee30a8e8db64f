# ==============================================================================
# lu_b.test    LU.b check on small N+ areas and on the block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests lu_b]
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
    if {[catch {exec $python [file join $root checks lu_b.py] $gds 2>@1} output options]} {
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
    exec $python [file join $root tests cases lu_b_cases.py] $name $gds
    return [check $gds]
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# ------------------------------------------------------------------------------
# Distances at the limit
# ------------------------------------------------------------------------------
test near {an N+ strip whose far end lies 19.9 um from the tie passes} -body {
    set result [drawn near]
    list [lindex $result 0] [lines $result "lu_b  farthest *"] [lines $result "lu_b  violation *"]
} -result {0 {{lu_b  farthest  19.900 um from a contacted substrate tie, at (21.900, 1.000)}} {}}

test limit {an N+ strip whose far end lies exactly 20.0 um from the tie passes} -body {
    set result [drawn limit]
    list [lindex $result 0] [lines $result "lu_b  farthest *"] [lines $result "lu_b  violation *"]
} -result {0 {{lu_b  farthest  20.000 um from a contacted substrate tie, at (22.000, 1.000)}} {}}

test far {an N+ strip whose far end lies 20.1 um from the tie fails} -body {
    set result [drawn far]
    list [lindex $result 0] [lines $result "lu_b  violation *"] [lines $result "summary *"]
} -result {1 {{lu_b  violation  N+ area from (12.000, 0.000) to (22.100, 2.000): a part at (22.100, 1.000) lies 20.100 um from the nearest contacted substrate tie, more than 20.0 um}} {{summary  1 N+ area, 1 contacted substrate tie, 1 violation, limit 20.0 um}}}

test strip {an N+ strip from 15 to 25 um off the tie fails, though part of it lies within 20 um} -body {
    set result [drawn strip]
    list [lindex $result 0] [lines $result "lu_b  violation *"]
} -result {1 {{lu_b  violation  N+ area from (17.000, 0.000) to (27.000, 2.000): a part at (27.000, 1.000) lies 25.000 um from the nearest contacted substrate tie, more than 20.0 um}}}

test diagonal-near {an N+ corner 14.1 um off the tie corner on both axes lies 19.940 um away and passes} -body {
    set result [drawn diagonal_near]
    list [lindex $result 0] [lines $result "lu_b  farthest *"]
} -result {0 {{lu_b  farthest  19.940 um from a contacted substrate tie, at (16.100, 16.100)}}}

test diagonal-far {an N+ corner 14.2 um off the tie corner on both axes lies 20.082 um away and fails} -body {
    set result [drawn diagonal_far]
    list [lindex $result 0] [lines $result "lu_b  violation *"]
} -result {1 {{lu_b  violation  N+ area from (14.200, 14.200) to (16.200, 16.200): a part at (16.200, 16.200) lies 20.082 um from the nearest contacted substrate tie, more than 20.0 um}}}

# The kit's deck grows the tie in forty steps of 0.5 um with octagon corners,
# which reach 21.66 um about 22.6 deg off an axis, and passes an area that the
# growth touches. This square lies 20.248 to 20.893 um off the tie corner.
test octagon {an N+ square wholly beyond 20 um but inside an octagon grown by 20 um fails} -body {
    set result [drawn octagon]
    list [lindex $result 0] [lines $result "lu_b  violation *"]
} -result {1 {{lu_b  violation  N+ area from (9.000, 21.000) to (9.500, 21.500): a part at (9.500, 21.500) lies 20.893 um from the nearest contacted substrate tie, more than 20.0 um}}}

# The deck's growth rebuilt in KLayout, octagon_limit being sizing mode 1, to
# show that it reaches the square and that its corners beyond the tie's upper
# right corner lie 21.66 um from it
test octagon-growth {a tie grown as the deck grows it touches the octagon case's square} -body {
    set code {
import math, klayout.db as db
tie = db.Region(db.Box(0, 0, 2000, 2000))
square = db.Region(db.Box(9000, 21000, 9500, 21500))
for step in range(40):
    tie = tie.sized(500, 500, 1)
reach = max(math.hypot(point.x - 2000, point.y - 2000) for point in next(tie.each()).each_point_hull()
            if point.x >= 2000 and point.y >= 2000)
print(tie.interacting(square).count(), f"{reach / 1000:.2f}")
}
    exec $python -c $code
} -result {1 21.66}

# ------------------------------------------------------------------------------
# Ties and wells
# ------------------------------------------------------------------------------
test uncontacted {a tie without a contact 2 um from the N+ does not count} -body {
    set result [drawn uncontacted]
    list [lindex $result 0] [lines $result "lu_b  violation *"] [lines $result "summary *"]
} -result {1 {{lu_b  violation  N+ area from (27.000, 0.000) to (29.000, 2.000): a part at (29.000, 1.000) lies 27.000 um from the nearest contacted substrate tie, more than 20.0 um}} {{summary  1 N+ area, 1 contacted substrate tie, 1 violation, limit 20.0 um}}}

test tie-in-well {a contacted P+ square inside an n-well is no substrate tie} -body {
    set result [drawn tie_in_well]
    list [lindex $result 0] [lines $result "lu_b  violation *"] [lines $result "summary *"]
} -result {1 {{lu_b  violation  N+ area from (27.000, 0.000) to (29.000, 2.000): a part at (29.000, 1.000) lies 27.000 um from the nearest contacted substrate tie, more than 20.0 um}} {{summary  1 N+ area, 1 contacted substrate tie, 1 violation, limit 20.0 um}}}

test ntap {N+ inside an n-well far from every tie is not checked} -body {
    set result [drawn ntap]
    list [lindex $result 0] [lines $result "lu_b  farthest *"] [lines $result "summary *"]
} -result {0 {{lu_b  farthest  5.000 um from a contacted substrate tie, at (7.000, 1.000)}} {{summary  1 N+ area, 1 contacted substrate tie, 0 violations, limit 20.0 um}}}

test ring {N+ in the middle of a 60 um ring lies 30 um from it and fails, as the ring's hole stays a hole} -body {
    set result [drawn ring]
    list [lindex $result 0] [lines $result "lu_b  violation *"]
} -result {1 {{lu_b  violation  N+ area from (27.000, 27.000) to (37.000, 37.000): a part at (32.000, 32.000) lies 30.000 um from the nearest contacted substrate tie, more than 20.0 um}}}

test ring-near {N+ in the middle of a 36 um ring lies 18 um from it and passes} -body {
    set result [drawn ring_near]
    list [lindex $result 0] [lines $result "lu_b  farthest *"]
} -result {0 {{lu_b  farthest  18.000 um from a contacted substrate tie, at (20.000, 20.000)}}}

test between {an N+ strip 39.8 um long between two ties lies within 19.9 um of one of them} -body {
    set result [drawn between]
    list [lindex $result 0] [lines $result "lu_b  farthest *"] [lines $result "summary *"]
} -result {0 {{lu_b  farthest  19.900 um from a contacted substrate tie, at (21.900, 1.000)}} {{summary  1 N+ area, 2 contacted substrate ties, 0 violations, limit 20.0 um}}}

# ------------------------------------------------------------------------------
# Farthest and worst
# ------------------------------------------------------------------------------
test farthest-left {of the areas 15 and 12 um from their ties the left one is the farthest} -body {
    set result [drawn farthest_left]
    list [lindex $result 0] [lines $result "lu_b  farthest *"]
} -result {0 {{lu_b  farthest  15.000 um from a contacted substrate tie, at (17.000, 1.000)}}}

test farthest-right {of the areas 12 and 15 um from their ties the right one is the farthest} -body {
    set result [drawn farthest_right]
    list [lindex $result 0] [lines $result "lu_b  farthest *"]
} -result {0 {{lu_b  farthest  15.000 um from a contacted substrate tie, at (57.000, 1.000)}}}

test two-violations {areas 21 and 23 um from their ties both fail, the worst first} -body {
    set result [drawn two_violations]
    list [lindex $result 0] [lines $result "lu_b  violation *"] [lines $result "lu_b  farthest *"] [lines $result "summary *"]
} -result {1 {{lu_b  violation  N+ area from (65.000, 0.000) to (85.000, 2.000): a part at (85.000, 1.000) lies 23.000 um from the nearest contacted substrate tie, more than 20.0 um} {lu_b  violation  N+ area from (5.000, 0.000) to (23.000, 2.000): a part at (23.000, 1.000) lies 21.000 um from the nearest contacted substrate tie, more than 20.0 um}} {{lu_b  farthest  23.000 um from a contacted substrate tie, at (85.000, 1.000)}} {{summary  2 N+ areas, 2 contacted substrate ties, 2 violations, limit 20.0 um}}}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing GDS fails} -body {
    check [file join $scratch no_such.gds]
} -match glob -result {1 {lu_b: cannot read */no_such.gds}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    check $path
} -match glob -result {1 {lu_b: */garbled.gds is not a GDS file*}}

test empty {a GDS without shapes fails} -body {
    drawn empty
} -match glob -result {1 {lu_b: */empty.gds holds no N+ area outside an n-well, so nothing was measured}}

test no-nplus {a GDS with ties but no N+ fails} -body {
    drawn no_nplus
} -match glob -result {1 {lu_b: */no_nplus.gds holds no N+ area outside an n-well, so nothing was measured}}

test no-tie {a GDS with N+ but no contacted substrate tie fails} -body {
    drawn no_tie
} -match glob -result {1 {lu_b: */no_tie.gds holds no contacted substrate tie}}

test two-tops {a GDS with two top cells fails} -body {
    drawn two_tops
} -match glob -result {1 {lu_b: */two_tops.gds holds 2 top cells, not one}}

test too-wide {a GDS too wide for the check's grid fails} -body {
    drawn too_wide
} -match glob -result {1 {lu_b: */too_wide.gds spans 150002.000 by 2.000 um, too wide to grow on a 0.1 nm grid}}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
test block {the drawn block passes} -body {
    set result [check [file join $root build gds lvds_tx.gds]]
    puts [join [lines $result "lu_b  farthest *"] \n]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  26 N+ areas, 6 contacted substrate ties, 0 violations, limit 20.0 um}}}

cleanupTests
