# ==============================================================================
# gradient.test    Gradient study against its hand estimate
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set tables  [file join $root build tables]
set scratch [file join $root build tests gradient]
source [file join $root benches gradient.tcl]
source [file join $root alavex tables.tcl]
file delete -force $scratch
file mkdir $scratch

set first [file join $cases first_placement.positions]

# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------
# The diode sets the tail's gate, so the tail's overdrive moves by the
# diode's mean threshold shift less the tail's, and its current by gm/ID
# times that. gm/ID is the table's at tt, 27 C, at the diode's density,
# which a mirror of equal fingers gives the tail too.
proc hand_error_pct {fingers axis} {
    global tables
    set offset [expr {[gradient::centroid $fingers diode $axis] - [gradient::centroid $fingers tail $axis]}]
    lassign [lsearch -inline -index 0 $fingers diode] role x y w l
    set count [llength [lsearch -all -index 0 $fingers diode]]
    set density [expr {[gradient::ibias] / ($count * $w)}]
    set point [tables::mos $tables [dict create device sg13_hv_nmos process tt temp 27 \
        finger_w $w l $l vsb 0 vds $gradient::nbot_v id_w $density]]
    return [expr {100.0 * [dict get $point gm_id] * $gradient::slope * $offset}]
}

# ------------------------------------------------------------------------------
# First placement
# ------------------------------------------------------------------------------
test hand-x {the first placement's tail error in x agrees with the hand estimate} -body {
    set fingers [gradient::fingers $first]
    set simulated [dict get [gradient::run $first [file join $scratch first]] x tail]
    set hand [hand_error_pct $fingers x]
    puts [format "first placement, x: simulated %+.5f %%, hand %+.5f %%" $simulated $hand]
    list [expr {$hand > 0.05}] [expr {abs($simulated / $hand - 1.0) < 0.2}]
} -result {1 1}

test hand-y {in y the first placement's diode and tail share a centroid, so the tail error stays near zero} -body {
    set errors [gradient::run $first [file join $scratch first_y]]
    list [expr {abs([hand_error_pct [gradient::fingers $first] y]) < 1e-6}] \
        [expr {abs([dict get $errors y tail]) < 0.01 * abs([dict get $errors x tail])}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing position list fails} -body {
    gradient::fingers [file join $scratch no_such.positions]
} -returnCodes error -match glob -result "gradient: cannot read *no_such.positions"

test garbled {a garbled position fails} -body {
    set path [file join $scratch garbled.positions]
    files::spit $path "diode 70.0 12.6 10\n"
    gradient::fingers $path
} -returnCodes error -match glob -result "gradient: *garbled.positions: not a position: diode 70.0 12.6 10"

test no-diode {a list without diode fingers fails} -body {
    set path [file join $scratch no_diode.positions]
    files::spit $path [join [lsearch -all -inline -not [split [files::slurp $first] \n] "diode *"] \n]
    gradient::fingers $path
} -returnCodes error -match glob -result "gradient: *no_diode.positions holds no finger of diode"

cleanupTests
