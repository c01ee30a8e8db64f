# ==============================================================================
# guard_rings.test    Guard ring check on drawn cases and the block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests guard_rings]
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
    if {[catch {exec $python [file join $root checks guard_rings.py] $gds 2>@1} output options]} {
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
    exec $python [file join $root tests cases guard_rings_cases.py] $name $gds
    return [check $gds]
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# The ring of the single NMOS cases
set nring {P+ ring from (-1.700, -1.700) to (3.800, 3.460)}

# ------------------------------------------------------------------------------
# Rings that pass
# ------------------------------------------------------------------------------
test nmos-ring {an NMOS in a closed, contacted P+ ring on vss passes} -body {
    drawn nmos_ring
} -result {0 {switch  NMOS outp  1 finger at (1.000, 0.500): P+ ring on vss from (-1.700, -1.700) to (3.800, 3.460)
summary  1 switch, 1 ringed, 0 defects}}

test pmos-rings {a PMOS with an N+ ring on its well net and a P+ ring on vss round the well passes} -body {
    drawn pmos_rings
} -result {0 {switch  PMOS outp  1 finger at (1.000, 0.500): N+ ring on ptop from (-1.700, -1.700) to (3.800, 3.460), P+ ring on vss from (-3.700, -3.700) to (5.880, 5.540)
summary  1 switch, 1 ringed, 0 defects}}

# ------------------------------------------------------------------------------
# Open rings
# ------------------------------------------------------------------------------
test open {a P+ ring cut through on its right side fails as open at the cut} -body {
    set result [drawn open]
    list [lindex $result 0] [lines $result "guard_rings *"] [lines $result "summary *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: P+ ring round it is open at (3.600, 0.540)"] \
    {{summary  1 switch, 0 ringed, 1 defect}}]

# Closing the ties by 1.5 um bridges gaps up to 3 um to show where a ring is
# open. A wider gap fails as well, with no place given.
test open-bridged {a cut of 2.95 um is bridged and shown as open} -body {
    set result [drawn open_2.95]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: P+ ring round it is open at (3.600, 0.575)"]]

test open-wide {a cut of 3.05 um is not bridged, so no closed ring is found} -body {
    set result [drawn open_3.05]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result {1 {{guard_rings  defect  NMOS outp: no closed P+ ring round it}}}

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------
test contact-gap-over {contacts 2.05 um apart fail} -body {
    set result [drawn contact_gap_2.05]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring leaves a gap of 2.050 um between contacts at (3.600, 0.285), more than 2 um"]]

test contact-gap-limit {contacts exactly 2.0 um apart pass} -body {
    set result [drawn contact_gap_2.00]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  1 switch, 1 ringed, 0 defects}}}

test contact-gap-under {contacts 1.95 um apart pass} -body {
    set result [drawn contact_gap_1.95]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  1 switch, 1 ringed, 0 defects}}}

test corner-gap-over {contacts 2.05 um apart along the inner edge round a corner fail} -body {
    set result [drawn corner_gap_2.05]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring leaves a gap of 2.050 um between contacts at (3.587, -1.488), more than 2 um"]]

test corner-gap-under {contacts 1.95 um apart along the inner edge round a corner pass} -body {
    set result [drawn corner_gap_1.95]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  1 switch, 1 ringed, 0 defects}}}

test one-contact {a ring with a single contact fails with the gap all round its inner edge} -body {
    set result [drawn one_contact]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring leaves a gap of 18.360 um between contacts at (1.050, 0.880), more than 2 um"]]

# Without contacts the ring is also off the vss label on its Metal1
test no-contacts {a ring without contacts fails, and floats} -body {
    set result [drawn no_contacts]
    list [lindex $result 0] [lines $result "*has no contact"] [llength [lines $result {*is on $*, not on vss}]]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring has no contact"] 1]

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
test bare-side {a ring without Metal1 over its right side fails} -body {
    set result [drawn bare_side]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring has no Metal1 from (3.600, -1.370) to (3.600, 3.130)"]]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
test on-vdd {a P+ ring labelled vdd fails naming vdd} -body {
    set result [drawn on_vdd]
    list [lindex $result 0] [lines $result "switch *"] [lines $result "guard_rings *"]
} -result [list 1 {{switch  NMOS outp  1 finger at (1.000, 0.500): P+ ring on vdd from (-1.700, -1.700) to (3.800, 3.460)}} \
    [list "guard_rings  defect  NMOS outp: $nring is on vdd, not on vss"]]

test foreign-well {an N+ ring in a separate n-well on vdd fails naming both nets} -body {
    set result [drawn foreign_well]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result {1 {{guard_rings  defect  PMOS outp: N+ ring from (-2.200, -2.200) to (4.320, 3.640) is on vdd, not on the well net ptop}}}

# ------------------------------------------------------------------------------
# Missing rings
# ------------------------------------------------------------------------------
test p-ring-only {a PMOS with a P+ ring round its well but no N+ ring fails} -body {
    set result [drawn p_ring_only]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result {1 {{guard_rings  defect  PMOS outp: no closed N+ ring round it}}}

test no-well {a PMOS outside any n-well fails} -body {
    set result [drawn no_well]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result {1 {{guard_rings  defect  PMOS outp: lies in no n-well}}}

test left-ringed {of two NMOS switches only the left is ringed, the right one fails} -body {
    drawn left_ringed
} -result {1 {switch  NMOS outn  1 finger at (9.000, 0.500): no ring
guard_rings  defect  NMOS outn: no closed P+ ring round it
switch  NMOS outp  1 finger at (1.000, 0.500): P+ ring on vss from (-1.700, -1.700) to (3.800, 3.460)
summary  2 switches, 1 ringed, 1 defect}}

test right-ringed {of two NMOS switches only the right is ringed, the left one fails} -body {
    drawn right_ringed
} -result {1 {switch  NMOS outn  1 finger at (9.000, 0.500): P+ ring on vss from (6.300, -1.700) to (11.800, 3.460)
switch  NMOS outp  1 finger at (1.000, 0.500): no ring
guard_rings  defect  NMOS outp: no closed P+ ring round it
summary  2 switches, 1 ringed, 1 defect}}

test shared-output {two NMOS switches on outp are told apart by their gates} -body {
    drawn shared_output
} -result {0 {switch  NMOS outp gate ga  1 finger at (1.000, 0.500): P+ ring on vss from (-1.700, -1.700) to (3.800, 3.460)
switch  NMOS outp gate gb  1 finger at (9.000, 0.500): P+ ring on vss from (6.300, -1.700) to (11.800, 3.460)
summary  2 switches, 2 ringed, 0 defects}}

# ------------------------------------------------------------------------------
# Nearest ring
# ------------------------------------------------------------------------------
test inner-on-vdd {of two P+ rings the inner one is judged, here on vdd, and fails} -body {
    set result [drawn inner_on_vdd]
    list [lindex $result 0] [lines $result "guard_rings *"]
} -result [list 1 [list "guard_rings  defect  NMOS outp: $nring is on vdd, not on vss"]]

test outer-on-vdd {of two P+ rings the inner one is judged, here on vss, and passes} -body {
    set result [drawn outer_on_vdd]
    list [lindex $result 0] [lines $result "switch *"]
} -result {0 {{switch  NMOS outp  1 finger at (1.000, 0.500): P+ ring on vss from (-1.700, -1.700) to (3.800, 3.460)}}}

test inner-open {an inner P+ ring cut open fails at its cut, though a closed one lies round it} -body {
    drawn inner_open
} -result {1 {switch  NMOS outp  1 finger at (1.000, 0.500): no ring
guard_rings  defect  NMOS outp: P+ ring round it is open at (3.600, 0.540)
summary  1 switch, 0 ringed, 1 defect}}

test outer-open {a closed inner P+ ring passes, though the ring round it is cut open} -body {
    drawn outer_open
} -result {0 {switch  NMOS outp  1 finger at (1.000, 0.500): P+ ring on vss from (-1.700, -1.700) to (3.800, 3.460)
summary  1 switch, 1 ringed, 0 defects}}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing GDS fails} -body {
    check [file join $scratch no_such.gds]
} -match glob -result {1 {guard_rings: cannot read */no_such.gds}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    check $path
} -match glob -result {1 {guard_rings: */garbled.gds is not a GDS file*}}

test empty {a GDS without shapes fails} -body {
    drawn empty
} -match glob -result {1 {guard_rings: no transistor in */empty.gds has a drain on outp or outn}}

test no-switch {a GDS whose transistor drives no outp or outn label fails} -body {
    drawn no_switch
} -match glob -result {1 {guard_rings: no transistor in */no_switch.gds has a drain on outp or outn}}

test two-tops {a GDS with two top cells fails} -body {
    drawn two_tops
} -match glob -result {1 {guard_rings: */two_tops.gds holds 2 top cells, not one}}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
test block {the drawn block has every switch ringed} -body {
    set result [check [file join $root build gds lvds_tx.gds]]
    puts [join [lines $result "switch *"] \n]
    list [lindex $result 0] [lines $result "guard_rings *"] [lines $result "summary *"]
} -result {0 {} {{summary  4 switches, 4 ringed, 0 defects}}}

cleanupTests
