# ==============================================================================
# loop.test    Loop bench: cut, probe arithmetic, output parsing
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set fixtures [file join $root tests fixtures]
source [file join $root benches loop.tcl]

set scratch  [file join $root build tests loop]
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

set first_cut [files::slurp [file join $cases lvds_tx_first_cut.spice]]
set sizes     [sizes::read [file join $cases sizes_first_cut.tcl]]
set good      [files::slurp [file join $fixtures loop_run.log]]

proc sized {field value} {
    set table $::sizes
    return [dict set table ota_pair $field $value]
}

# The fixture output with one line of state 0 replaced by text, or dropped
proc edited_output {pattern replacement} {
    global good
    set index [string first loop_state\ =\ 0 $good]
    set head [string range $good 0 [expr {$index - 1}]]
    set tail [string range $good $index end]
    regsub -line $pattern $tail $replacement tail
    return $head$tail
}

# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------
test value-suffixes {scale suffixes read in SI units} -body {
    lmap text {10u 1.9p 20 1meg 0.5U 2e-6} {format %.6g [loop::value $text]}
} -result {1e-05 1.9e-12 20 1e+06 5e-07 2e-06}

test value-garbled {a garbled number fails} -body {
    outcome {loop::value 10uu}
} -result {error: loop: 10uu is not a SPICE number}

# ------------------------------------------------------------------------------
# Cut
# ------------------------------------------------------------------------------
test cut-schematic {the schematic's OTA input gate moves to loop_gate and the probe is added} -body {
    set text [loop::cut $first_cut $sizes]
    list [regexp -line {^XMinsense omirror loop_gate otail vss sg13_hv_nmos } $text] \
        [regexp -line {^vloop loop_gate vcms dc 0 ac 0\n^iloop 0 vcms dc 0 ac 0\n^\.ends} $text] \
        [regexp -line {^XMinref vcmfb vref otail vss } $text]
} -result {1 1 1}

test cut-extracted {each finger on a vcms piece moves, and wires on vcms stay} -body {
    set text [loop::cut [files::slurp [file join $cases loop_extracted_form.spice]] $sizes]
    list [llength [regexp -all -line -inline {^X\d+ \S+ loop_gate } $text]] \
        [regexp -line {^Rw1 vcms vcms__label0xt2 } $text]
} -result {2 1}

test cut-no-vcms {a netlist without vcms fails} -body {
    outcome {loop::cut [string map {vcms vcmx} $first_cut] $sizes}
} -result {error: loop: no OTA input gate on vcms}

test cut-no-block {a netlist without lvds_tx fails} -body {
    outcome {loop::cut [string map {lvds_tx other} $first_cut] $sizes}
} -result {error: loop: the netlist holds 0 subcircuits lvds_tx, not one}

test cut-wrong-type {a pmos gate on vcms fails} -body {
    outcome {loop::cut [string map {{XMloadd omirror omirror} {XMloadd omirror vcms}} $first_cut] $sizes}
} -match glob -result {error: loop: XMloadd on vcms is a sg13_hv_pmos, not the OTA input}

test cut-extra-gate {a second nmos gate on vcms makes the width wrong and fails} -body {
    outcome {loop::cut [string map {{XMinref vcmfb vref} {XMinref vcmfb vcms}} $first_cut] $sizes}
} -match glob -result {error: loop: the gates on vcms (XMinsense, XMinref) are 40 um wide, not the OTA input's 20 um}

test cut-length {a gate on vcms of another length fails} -body {
    outcome {loop::cut $first_cut [sized l 1.1]}
} -match glob -result {error: loop: XMinsense on vcms has l = 1u, not that of the OTA input}

foreach {name finger_w verdict} {
    width-inside 10.05  ok
    width-past   10.15  error
} {
    test cut-$name "an OTA input width $finger_w um a finger against the drawn 10 um" -body {
        lindex [split [outcome {loop::cut $first_cut [sized finger_w $finger_w]}] :] 0
    } -result $verdict
}

test cut-name-taken {a netlist that already holds loop_gate fails} -body {
    outcome {loop::cut [string map {otail loop_gate} $first_cut] $sizes}
} -result {error: loop: the netlist already uses the name loop_gate}

# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
test parse-fixture {the recorded output gives both data states} -body {
    set results [loop::parse $good]
    list [llength $results] [dict get [lindex $results 0] state] \
        [format %.2f [dict get [lindex $results 1] gain_db]]
} -result {2 1 78.43}

test parse-missing {a missing measure fails} -body {
    outcome {loop::parse [edited_output {^gain_db .*$} {}]}
} -result {error: loop: gain_db is missing in state 0}

test parse-garbled {a garbled measure value fails} -body {
    outcome {loop::parse [edited_output {^(ugf_hz\s+=\s+)\S+} {\1 9.03e+06x}]}
} -result {error: loop: ugf_hz = 9.03e+06x is not a number}

test parse-failed {a measure that ngspice reports as failed fails} -body {
    outcome {loop::parse [edited_output {^ugf_last_hz .*$} { meas ac ugf_last_hz when tdb=0 cross=last failed!}]}
} -match glob -result {error: loop: ngspice reported: meas ac ugf_last_hz *failed!}

test parse-state {an output with one data state fails} -body {
    outcome {loop::parse [string range $good 0 [expr {[string first {loop_state = 0} $good] - 1}]]}
} -result {error: loop: the output holds data states {1}, not {1 0}}

test parse-twice {a measure printed twice in one state fails} -body {
    outcome {loop::parse [edited_output {^(gain_db .*)$} "\\1\n\\1"]}
} -result {error: loop: gain_db is printed twice in state 0}

test parse-empty {an empty output fails} -body {
    outcome {loop::parse ""}
} -result {error: loop: the output holds data states {}, not {1 0}}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
proc result {start phase last} {
    return [dict create state 1 gain_db 78 phase_start_deg $start ugf_hz 5e6 \
                phase_deg $phase ugf_last_hz 5e6 phase_last_deg $last]
}

test margin-above {a phase just above -120 deg gives a margin just above 60 deg} -body {
    set margin [loop::margin -119.9]
    list [format %.1f $margin] [expr {$margin >= 60}]
} -result {60.1 1}

test margin-below {a phase just below -120 deg gives a margin just below 60 deg} -body {
    set margin [loop::margin -120.1]
    list [format %.1f $margin] [expr {$margin >= 60}]
} -result {59.9 0}

test margin-last-worse {the last crossing's margin is taken where it is the lesser} -body {
    format %.1f [dict get [loop::figures [result 0 -100 -130]] pm_deg]
} -result 50.0

test margin-first-worse {the first crossing's margin is taken where it is the lesser} -body {
    format %.1f [dict get [loop::figures [result 0 -130 -100]] pm_deg]
} -result 50.0

test units {ugf_hz is reported in MHz} -body {
    dict get [loop::figures [result 0 -100 -100]] ugf_mhz
} -result 5.0

foreach {name start verdict} {
    start-inside    44   ok
    start-past      46   error
    start-negative  -46  error
} {
    test $name "a phase of $start deg at 0.1 Hz" -body {
        lindex [split [outcome {loop::figures [result $start -100 -100]}] :] 0
    } -result $verdict
}

# ------------------------------------------------------------------------------
# Probe on a loop of known return ratio
# ------------------------------------------------------------------------------
# T = 50 / ((1 + jf/100k) (1 + jf/1M)): 33.98 dB, unity gain at 2.1259 MHz with
# 27.88 deg of margin. A voltage injection alone would read 40.09 dB.
proc known_ugf {} {
    set low 1e5
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {($low + $high) / 2.0}]
        if {hypot(1.0, $f / 1e5) * hypot(1.0, $f / 1e6) < 50.0} {
            set low $f
        } else {
            set high $f
        }
    }
    return $f
}

test known-loop {Tian's probe recovers the return ratio where the cut gate draws current} -body {
    set output [loop::simulate [header 0] [file join $root design lvds_tx.sizes.tcl] \
                    [files::slurp [file join $cases loop_known.spice]] [folder known]]
    set figures [loop::figures [lindex [loop::parse $output] 0]]
    set ugf [known_ugf]
    set margin [expr {180.0 - atan($ugf / 1e5) * 180.0 / acos(-1) - atan($ugf / 1e6) * 180.0 / acos(-1)}]
    list [expr {abs([dict get $figures gain_db] - 20.0 * log10(50.0)) < 0.05}] \
        [expr {abs([dict get $figures ugf_mhz] * 1e6 / $ugf - 1.0) < 0.005}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 0.2}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
test schematic {the bench runs on the schematic netlist with the line} -body {
    set results [loop::run [header 1] [file join $root design lvds_tx.spice] \
                     [file join $root design lvds_tx.sizes.tcl] [folder schematic]]
    set checks {}
    foreach figures $results {
        lappend checks [expr {[dict get $figures gain_db] > 40 && [dict get $figures ugf_mhz] > 0.1
                              && [dict get $figures pm_deg] > 0 && [dict get $figures pm_deg] < 180}]
    }
    set checks
} -result {1 1}

cleanupTests
