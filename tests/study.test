# ==============================================================================
# study.test    Termination study gate, figures and comparison
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study.tcl]

set limits [spec::limits [file join $root signoff lvds_tx.limits.toml]]

proc outcome {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ------------------------------------------------------------------------------
# Vod gate
# ------------------------------------------------------------------------------
test gate-inside-low {a Vod just inside the row's min passes} -body {
    study::vod_gate {300.1 350} $limits
} -result ok

test gate-inside-high {a Vod just inside the row's max passes} -body {
    study::vod_gate {399.9} $limits
} -result ok

test gate-past-low {a Vod just past the row's min fails} -body {
    lindex [outcome {study::vod_gate {350 299.9} $limits}] 0
} -result 1

test gate-past-high {a Vod just past the row's max fails} -body {
    outcome {study::vod_gate {400.1} $limits}
} -match glob -result {1 {study: Vod of 400.1 mV at tt lies outside the vod row*}}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
test figure-read {every value printed under a name is read} -body {
    study::values "zse_ohm = 1.5\nnoise\nzse_ohm = 50.2\n" zse_ohm
} -result {1.5 50.2}

test figure-missing {a bench figure that the run never printed fails} -body {
    outcome {study::values "zcm_ohm = 1.5\n" zse_ohm}
} -result {1 {study: the run printed no zse_ohm}}

test figure-garbled {a figure that is no number fails} -body {
    lindex [outcome {study::values "zse_ohm = 1.5x\n" zse_ohm}] 0
} -result 1

test deck-line-missing {a load line that the bench does not hold fails} -body {
    outcome {study::replace "xdut a b\nrload outp outn 100\n" {^rloadp\s} {}}
} -result {1 {study: the deck holds 0 lines matching ^rloadp\s, not one}}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
test least-order {two unequal values give the same least in both orders} -body {
    list [study::least {{terminated 1.56} {open 48.6}}] [study::least {{open 48.6} {terminated 1.56}}]
} -result {{terminated 1.56} {terminated 1.56}}

test least-empty {a comparison of nothing fails} -body {
    outcome {study::least {}}
} -result {1 {study: no value to compare}}

cleanupTests
