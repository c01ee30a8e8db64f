# ==============================================================================
# impedance.test    zdiff bench against current injection at tt
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

set run [file join $root build tests impedance]
file delete -force $run
file mkdir $run

# ------------------------------------------------------------------------------
# Simulation at tt
# ------------------------------------------------------------------------------
proc simulate {deck} {
    global run
    kit::spiceinit $run
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    files::spit [file join $run [file rootname [file tail $deck]].out] $output
    if {$failed || [regexp -line {^\s*(Error|error:)|failed!?\s*$} $output]} {
        error "ngspice failed on $deck, see $run"
    }
    return $output
}

proc readings {output name} {
    set values [lmap {line value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $output] {set value}]
    if {[llength $values] != 2} {
        error "expected $name once in each data state, found [llength $values]"
    }
    return $values
}

set bench  [simulate [file join $root benches zdiff.sp]]
set second [simulate [file join $root tests cases zdiff_current.sp]]

# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
# A load left in, or subtracted with the wrong sign, moves the figure by about
# 2.5% at 8 kohm, so the two methods must agree within 0.5%.
test zdiff-second-method {zdiff_ohm equals the current-injection reading in both data states} -body {
    set far {}
    foreach driver [readings $bench zdiff_ohm] reference [readings $second zdiff_current_ohm] {
        if {abs($driver / $reference - 1.0) > 0.005} {
            lappend far "$driver against $reference"
        }
    }
    set far
} -result {}

test zdiff-total {zdiff_total_ohm is zdiff_ohm plus the 100 ohm load} -body {
    set far {}
    foreach driver [readings $bench zdiff_ohm] total [readings $bench zdiff_total_ohm] {
        if {abs($total - $driver - 100.0) > 0.01} {
            lappend far "$total against $driver"
        }
    }
    set far
} -result {}

cleanupTests
