# ==============================================================================
# model.test    Behavioural model, its parameters and its check
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root models params.tcl]
source [file join $root checks model_check.tcl]

set run      [file join $root build tests model]
set fixtures [file join $root tests fixtures model]
set cases    [file join $root tests cases model]
set netlist  [file join $root models lvds_tx.spice]
file delete -force $run
file mkdir $run

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list error $message]
    }
    return [list ok $message]
}

# ------------------------------------------------------------------------------
# Planted copies
# ------------------------------------------------------------------------------
# A copy of the model's netlist with one parameter scaled or set
proc planted {name change} {
    global run netlist
    lassign $change how parameter value
    set text [files::slurp $netlist model.test]
    set pattern "(?n)^(\\+ $parameter\\s+= )(\\S+)\$"
    if {[regexp $pattern $text -> head old]} {
        set new [expr {$how eq "scale" ? $old * $value : $value}]
        set text [regsub $pattern $text "\\1$new"]
    } elseif {$how eq "set"} {
        set text [string map [list ".ends lvds_tx" "+ $parameter = $value\n.ends lvds_tx"] $text]
    } else {
        error "model.test: $netlist has no parameter $parameter to scale"
    }
    set folder [file join $run $name]
    file mkdir $folder
    files::spit [file join $folder lvds_tx.spice] $text
    return $folder
}

# The model of a folder run in some benches at tt and compared with the
# named run's extracted figures, the fast runs' included where prbs is run
proc checked {folder benches} {
    global fixtures
    model_check::run_model [file join $folder lvds_tx.spice] $folder tt $benches
    file copy -force [file join $fixtures extracted] [file join $folder extracted]
    return [model_check::compare [file join $fixtures values.csv] $folder tt $benches [expr {"prbs" in $benches}]]
}

proc missed {lines figure} {
    foreach line $lines {
        if {[lindex $line 0] eq $figure && [lindex $line end] eq "MISS"} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# The committed model
# ------------------------------------------------------------------------------
set clean [planted clean {scale tail_ratio 1.0}]
lassign [checked $clean {dc zdiff zcm prbs}] clean_lines clean_misses

test clean-within {the committed model holds every figure at tt within its tolerance} -body {
    list $clean_misses [expr {[llength $clean_lines] > 20}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------
set faults [files::slurp [file join $cases faults.tcl] model.test]
set faults [regsub -all -line {^\s*#.*$} $faults ""]
foreach {name entry} $faults {
    test fault-$name "the planted fault $name misses [dict get $entry misses]" -body {
        set folder [planted $name [dict get $entry change]]
        lassign [checked $folder [dict get $entry benches]] lines misses
        list [missed $lines [dict get $entry misses]] [missed $clean_lines [dict get $entry misses]]
    } -result {1 0}
}

# ------------------------------------------------------------------------------
# Second simulation and hand checks
# ------------------------------------------------------------------------------
# The generator's own measures, read from the committed model's prbs run at
# tt, give back the model's delay, skew and edge
test measures-second-simulation {the recovered current of the model's run gives its own delay, skew and edge} -body {
    set parameters {}
    foreach {line name value} [regexp -all -inline -line {^\+ (\w+)\s+= (\S+)$} [files::slurp $netlist]] {
        dict set parameters $name $value
    }
    set fast [params::averaged [file join $clean model tt spec prbs tt_tedge_ns_0.1_ui_ns_2.5]]
    set network [params::bench_network [file join [dict get $fast folder] run.sp] [dict get $parameters pin_cap] \
        [expr {2.0 * [dict get $parameters sense_resistance]}]]
    set timing [params::switch_timing [dict get $fast averages] $network]
    dict with timing {}
    list [expr {abs($delay / [dict get $parameters predriver_delay] - 1.0) < 0.10}] \
        [expr {abs($skew / [dict get $parameters switch_skew] - 1.0) < 0.25}] \
        [expr {abs($edge / [dict get $parameters switch_edge] - 1.0) < 0.30}]
} -result {1 1 1}

# One UI more of predriver delay moves the far-end eye's centre by one UI.
# The longer delay also slows the model's predriver ramps, which moves the
# widest phase of a flat eye, so three of the 32 phases are allowed.
test far-delay-hand {a predriver delay one UI longer moves the far delay at 5 Gb/s by one UI} -body {
    set ui [dict get $model_check::fast_place ui_ns]
    set text [files::slurp $netlist]
    regexp -line {^\+ predriver_delay\s+= (\S+)$} $text -> delay
    set folder [planted later [list set predriver_delay [expr {$delay + 1e-9 * $ui}]]]
    model_check::run_model [file join $folder lvds_tx.spice] $folder tt prbs
    set before [dict get [model_check::fast_figures [file join $clean model fast]] delay]
    set after [dict get [model_check::fast_figures [file join $folder model fast]] delay]
    expr {abs(($after - $before) - $ui) <= 3.0 * $ui / 32.0 + 1e-9}
} -result 1

# A current step through the pin capacitance and the near load alone comes
# back as a step
test driver-current-hand {the recovered current of an RC step is the step} -body {
    set network [dict create near 1e-12 far 0.0 near_load 100.0 far_load 1e12 driver 1e12]
    set grid {}
    set near {}
    for {set index -50} {$index <= 500} {incr index} {
        set time [expr {$index * 2e-12}]
        lappend grid $time
        # 2 mA into 50 ohm differential with 0.5 pF: v = I R (1 - 2 exp(-t / RC)) from -I R
        lappend near [expr {$time < 0 ? -0.2 : 0.2 * (1.0 - 2.0 * exp(-$time / 50e-12))}]
    }
    set averages [dict create grid $grid near_differential $near far_differential [lrepeat [llength $grid] 0.0]]
    set current [params::driver_current $averages $network]
    list [format %.3f [lindex $current 0]] [format %.3f [lindex $current 200]] [format %.3f [lindex $current end]]
} -result {-1.000 1.000 1.000}

test kick-hand {a common-mode step of -10 mV on 1 pF pins and no far end holds 20 fC} -body {
    set grid {}
    set zeros {}
    set near {}
    for {set index -10} {$index <= 100} {incr index} {
        lappend grid [expr {$index * 2e-12}]
        lappend zeros 0.0
        lappend near [expr {$index < 0 ? 0.0 : -0.01}]
    }
    set averages [dict create grid $grid near_common $near far_common $zeros]
    format %.3g [params::kick $averages [dict create near 1e-12 far 0.0] 0.0]
} -result 2e-14

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
foreach {tolerance} {0.02 0.05 0.10 0.20} {
    test judge-edge-$tolerance "a figure just inside $tolerance passes and just past it misses, both ways" -body {
        lmap factor [list [expr {1 + 0.999 * $tolerance}] [expr {1 + 1.001 * $tolerance}] \
                [expr {1 - 0.999 * $tolerance}] [expr {1 - 1.001 * $tolerance}]] {
            lindex [model_check::judge vod tt 100.0 [expr {100.0 * $factor}] $tolerance] 0
        }
    } -result {1 0 1 0}
}

test judge-zero {an extracted figure of zero fails} -body {
    outcome {model_check::judge vod tt 0.0 1.0 0.02}
} -result {error {model_check: vod at tt is zero on the extracted block, so no relative error is found}}

test place-orders {least and greatest are held alike whatever the order of the values} -body {
    set first [model_check::judge_place vod tt {350.0 360.0} {352.0 361.0} 0.02]
    set second [model_check::judge_place vod tt {360.0 350.0} {361.0 352.0} 0.02]
    list [expr {$first eq $second}] [llength [lindex $first 0]]
} -result {1 2}

test place-least-misses {a least value that misses is found in either order} -body {
    list [lindex [model_check::judge_place vcm tt {1.10 1.20} {1.20 1.05} 0.02] 1] \
        [lindex [model_check::judge_place vcm tt {1.20 1.10} {1.05 1.20} 0.02] 1]
} -result {1 1}

test place-one-value {a place whose both states print the same value gives one line} -body {
    llength [lindex [model_check::judge_place zcm tt {2.0 2.0} {2.1} 0.2] 0]
} -result 1

test missing-row {an extracted run without vod at tt fails} -body {
    set text [files::slurp [file join $fixtures values.csv]]
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^vod,tt,}]
    files::spit [file join $run without_vod.csv] [join $kept \n]
    outcome {model_check::compare [file join $run without_vod.csv] $clean tt dc 0}
} -result [list error "model_check: [file join $run without_vod.csv] holds no vod at tt"]

test garbled-values {a garbled line of values.csv fails} -body {
    set text [files::slurp [file join $fixtures values.csv]]
    files::spit [file join $run garbled.csv] [regsub -line {^(vod,tt,)[^,]+} $text {\1353.4x}]
    lindex [outcome {model_check::compare [file join $run garbled.csv] $clean tt dc 0}] 0
} -result error

test missing-values {a missing values.csv fails} -body {
    outcome {model_check::compare [file join $run none.csv] $clean tt dc 0}
} -result [list error "prbs: cannot read [file join $run none.csv]"]

test missing-fast {a fast run without its post log fails} -body {
    file copy -force [file join $fixtures extracted] [file join $run extracted_copy]
    file delete [file join $run extracted_copy fast spec prbs tt_tedge_ns_0.1_ui_ns_0.2 post.log]
    lindex [outcome {model_check::fast_figures [file join $run extracted_copy fast]}] 0
} -result error

test garbled-printed {a garbled figure in a log fails} -body {
    files::spit [file join $run garbled.log] "zcm_1m_ohm = 12.1q\n"
    outcome {params::printed [file join $run garbled.log] zcm_1m_ohm model_check}
} -result [list error "model_check: garbled zcm_1m_ohm in [file join $run garbled.log]: zcm_1m_ohm = 12.1q"]

test row-without-tolerance {a row of the benches without a tolerance fails} -body {
    set kept $model_check::tolerances
    dict unset model_check::tolerances isupply
    set result [outcome {model_check::compared_rows dc}]
    set model_check::tolerances $kept
    set result
} -result {error {model_check: row isupply of bench dc has no tolerance}}

test sim-failed {a run that printed no figure or no last line fails, a run with a missed row does not} -body {
    list [model_check::sim_failed "row vod, missed on the schematic: 705 mV\nNot a sign-off. Schematic of lvds_tx"] \
        [model_check::sim_failed "row vod, not measured: 1 of 1 runs gave no value\nNot a sign-off. Schematic"] \
        [model_check::sim_failed "prbs tt: the post of bench prbs exited with 1\nNot a sign-off."] \
        [model_check::sim_failed "dc tt: vod_mv=353"]
} -result {0 1 1 1}

test missing-netlist {the model's benches on a missing netlist fail} -body {
    lindex [outcome {model_check::run_model [file join $run none.spice] [file join $run none] tt dc}] 0
} -result error

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------
test fit-exact {least squares gives back a plane through its points} -body {
    set points {}
    foreach {x y} {0 0 1 0 0 1 1 1 2 -1} {
        lappend points [list [expr {0.5 + 2.0 * $x - 3.0 * $y}] $x $y]
    }
    lmap value [params::fit $points] {format %.6f $value}
} -result {0.500000 2.000000 -3.000000}

test fit-singular {points that never vary an input fail} -body {
    outcome {params::fit {{1 0 1} {2 1 1} {3 2 1}}}
} -result {error {params: the fit is singular, the corners do not vary each input}}

test spice-number {SPICE numbers with their scales, and a garbled one} -body {
    list [format %.4g [params::spice_number 0.85p]] [format %.4g [params::spice_number 5n]] \
        [params::spice_number 1meg] [params::spice_number 100] [outcome {params::spice_number 1x5p}]
} -result {8.5e-13 5e-09 1000000.0 100.0 {error {params: garbled SPICE number 1x5p}}}

test element-parameter {an element given by a deck parameter, and a repeated one} -body {
    files::spit [file join $run deck.sp] ".param far_ohm=100\nrfar farp farn {far_ohm}\ncnearp outp 0 0.85p\ncnearp outp 0 0.85p\n"
    list [params::element [file join $run deck.sp] rfar {farp farn}] \
        [outcome {params::element [file join $run deck.sp] cnearp {outp 0}}] \
        [outcome {params::element [file join $run deck.sp] lp {outp farp}}]
} -result [list 100 \
    [list error "params: [file join $run deck.sp] holds 2 elements cnearp between outp 0, not one"] \
    [list error "params: [file join $run deck.sp] holds 0 elements lp between outp farp, not one"]]

test inverse-hand {the admittance of 3 + 4j ohm is 0.12 - 0.16j S, and zero has none} -body {
    list [lmap value [params::inverse {3.0 4.0}] {format %.2f $value}] [outcome {params::inverse {0.0 0.0}}]
} -result {{0.12 -0.16} {error {params: an impedance of zero has no admittance}}}

test printed-missing {a log without the figure fails} -body {
    files::spit [file join $run empty.log] "gain_db = 63.5\n"
    outcome {params::printed [file join $run empty.log] ugf_mhz}
} -result [list error "params: [file join $run empty.log] prints no ugf_mhz"]

cleanupTests
