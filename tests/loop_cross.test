# ==============================================================================
# loop_cross.test    Loop figures against a second method and a hand estimate
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

set scratch  [file join $root build tests loop_cross]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc header {line} {
    global scratch
    return [loop::header [file join $scratch header_line_$line.spice] \
                [dict create mos tt res typ cap typ temp 27 vdd 3.3 line $line]]
}

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    return $path
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return ok
}

# Operating point of lvds_tx at tt, line 0, as loop_vref.sp prints it
set point_text {
op_gm_input = 1.066140e-04
op_gds_reference = 8.016599e-07
op_gds_load = 2.444717e-07
op_gm_top = 1.594807e-02
op_gds_top = 7.915548e-05
op_gm_switch_p = 3.846621e-03
op_gds_switch_p = 1.422704e-02
op_gm_switch_n = 1.640861e-03
op_gmb_switch_n = 3.797499e-04
op_gds_switch_n = 4.832184e-02
op_gds_tail = 2.044183e-04
}

proc figures {ugf pm gain} {
    return [dict create ugf_mhz $ugf pm_deg $pm gain_db $gain]
}

# ------------------------------------------------------------------------------
# Arithmetic of the comparison
# ------------------------------------------------------------------------------
test hand-gain {the hand estimate multiplies the two stage gains} -body {
    # OTA 101.9, then the top source's 15.95 mS into 16.12 kohm up and 5.12 kohm down
    format %.2f [loop::hand_gain_db [loop::operating_point $point_text]]
} -result 76.00

test point-missing {an operating point without the tail's gds fails} -body {
    outcome {loop::operating_point [regsub -line {^op_gds_tail .*$} $point_text {}]}
} -result {error: loop: op_gds_tail is missing from the operating point}

test point-garbled {a garbled operating-point value fails} -body {
    outcome {loop::operating_point [regsub -line {^(op_gm_top = ).*$} $point_text {\1 1.59e-02e}]}
} -result {error: loop: op_gm_top = 1.59e-02e is not a positive number}

foreach {name second verdict} {
    ugf-inside-high  {10.9 70 80}  0
    ugf-past-high    {11.1 70 80}  1
    ugf-inside-low   {9.1 70 80}   0
    ugf-past-low     {8.9 70 80}   1
    pm-inside-high   {10 72.9 80}  0
    pm-past-high     {10 73.1 80}  1
    pm-inside-low    {10 67.1 80}  0
    pm-past-low      {10 66.9 80}  1
} {
    test compare-$name "second method at {$second} against the probe at 10 MHz, 70 deg" -body {
        llength [loop::compare [figures 10 70 80] [figures {*}$second] 80]
    } -result $verdict
}

foreach {name hand verdict} {
    gain-inside-high  82.9  0
    gain-past-high    83.1  1
    gain-inside-low   77.1  0
    gain-past-low     76.9  1
} {
    test compare-$name "hand estimate $hand dB against the probe's 80 dB" -body {
        llength [loop::compare [figures 10 70 80] [figures 10 70 0] $hand]
    } -result $verdict
}

test compare-factor-two {a loop twice as fast misses on UGF} -body {
    loop::compare [figures 10 70 80] [figures 20 70 0] 80
} -result {{ugf 20 MHz against 10 MHz, +100.0%}}

# ------------------------------------------------------------------------------
# lvds_tx at tt
# ------------------------------------------------------------------------------
foreach line {0 1} {
    test cross-line-$line "probe, closed-loop method and hand estimate agree at tt, line $line" -body {
        set probe [lindex [loop::run [header $line] [file join $root design lvds_tx.spice] \
                               [file join $root design lvds_tx.sizes.tcl] [folder probe_$line]] 0]
        set output [loop::simulate [header $line] [file join $root design lvds_tx.sizes.tcl] \
                        [files::slurp [file join $root design lvds_tx.spice]] [folder vref_$line] loop_vref.sp]
        set second [loop::figures [lindex [loop::parse $output] 0] 0]
        set hand [loop::hand_gain_db [loop::operating_point $output]]
        set misses [loop::compare $probe $second $hand]
        puts [format "line %d: probe %.2f dB, %.3f MHz, %.2f deg; vref %.3f MHz, %.2f deg; hand %.2f dB" \
                  $line [dict get $probe gain_db] [dict get $probe ugf_mhz] [dict get $probe pm_deg] \
                  [dict get $second ugf_mhz] [dict get $second pm_deg] $hand]
        set misses
    } -result {}
}

cleanupTests
