# ==============================================================================
# dc.test    DC bench against a hand calculation of Vod
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set run [file join $root build tests dc]
file delete -force $run
file mkdir $run

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# Tail current is the mirror ratio times ibias, the reference current of the
# bench parameters. The sense resistor follows the kit's rhigh subcircuit at
# res_typ (resistors_mod.lib): 1360 ohm/sq over a width narrowed by 0.04 um
# twice, plus 80 ohm um of head resistance per end.
set table   [sizes::read [file join $root design lvds_tx.sizes.tcl]]
set ibias   [expr {[dict get [parameters::read [file join $root design lvds_tx.bench.sp]] ibias_ua] * 1e-6}]
set ratio   [expr {([sizes::total_w $table tail] / [dict get $table tail l]) \
                 / ([sizes::total_w $table bias_diode] / [dict get $table bias_diode l])}]
set itail   [expr {$ratio * $ibias}]
set sense   [dict get $table sense]
set rsense  [expr {1360.0 * [dict get $sense l] / ([dict get $sense w] - 0.08) + 2 * 80.0 / [dict get $sense w]}]
set rload   [expr {1.0 / (1.0 / 100.0 + 1.0 / (2 * $rsense))}]
set hand_mv [expr {1000.0 * $itail * $rload}]

# ------------------------------------------------------------------------------
# Simulation at tt
# ------------------------------------------------------------------------------
proc simulate {} {
    global root run pdk_root
    kit::spiceinit $run

    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b [file join $root benches dc.sp] 2>@1} output]
    cd $here
    set channel [open [file join $run dc.out] w]
    puts $channel $output
    close $channel
    if {$failed || [regexp -line {^\s*(Error|error:)} $output]} {
        error "ngspice failed on benches/dc.sp, see [file join $run dc.out]"
    }
    return $output
}

proc figures {output name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] {
        if {![string is double -strict $value]} {
            error "unparsed $name: $line"
        }
        lappend values $value
    }
    if {[llength $values] != 2} {
        error "expected $name once in each data state, found [llength $values]"
    }
    return $values
}

set output [simulate]

test hand-value {the hand calculation is near 349 mV} -body {
    expr {$hand_mv > 340 && $hand_mv < 360}
} -result 1

test vod-hand {Vod in each data state is within 3% of the hand calculation} -body {
    set far {}
    foreach value [figures $output vod_mv] {
        if {abs($value - $hand_mv) > 0.03 * $hand_mv} {
            lappend far $value
        }
    }
    list $far [format %.1f $hand_mv]
} -result [list {} [format %.1f $hand_mv]]

test itail-hand {itail_ma is the mirror current plus the CMFB amplifier's 10 uA, within 3%} -body {
    set far {}
    foreach value [figures $output itail_ma] {
        if {abs($value - 1000 * ($itail + 10e-6)) > 0.03 * 1000 * $itail} {
            lappend far $value
        }
    }
    set far
} -result {}

test isupply-sum {isupply_ma exceeds itail_ma by the reference current} -body {
    set far {}
    foreach supply [figures $output isupply_ma] tail [figures $output itail_ma] {
        if {abs($supply - $tail - 1000 * $ibias) > 1e-6} {
            lappend far "$supply $tail"
        }
    }
    set far
} -result {}

cleanupTests
