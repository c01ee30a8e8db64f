# ==============================================================================
# prbs.test    Figures of the PRBS7 bench on drawn waveforms
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests prbs]
source [file join $root benches prbs.tcl]
source [file join $root benches serializer.tcl]
file delete -force $scratch
file mkdir $scratch

set pattern [split [serializer::reference [file join $root digital prbs7_tb.v]] ""]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Level of a bit stream at time t: bit k from (k + 0.5) UI on, reached along a
# linear edge from the bit before
proc level {bits ui edge t} {
    set position [expr {$t / $ui - 0.5}]
    if {$position < 0} {
        return 0.0
    }
    set index    [expr {int(floor($position))}]
    set period   [llength $bits]
    set now      [lindex $bits [expr {$index % $period}]]
    set before   [expr {$index == 0 ? 0 : [lindex $bits [expr {($index - 1) % $period}]]}]
    set fraction [expr {min(1.0, ($position - $index) * $ui / $edge)}]
    return [expr {$before + ($now - $before) * $fraction}]
}

# Triangle of a height and a half-width about a centre
proc triangle {t centre width height} {
    return [expr {$height * max(0.0, 1.0 - abs($t - $centre) / $width)}]
}

# A run's log and waveforms as the deck would write them, drawn on a grid of
# 1/64 UI. The far end is the sent pattern delayed, with 0.5 ns edges, and each
# common mode sits at 1.2 V with an optional dip or peak. Options, in UI, V and
# mA, replace the defaults.
proc drawn {args} {
    global pattern
    set o [dict merge {
        lead 16 bits 127 ui_ns 2.5 end {} delay 0.6 amplitude 0.175 sense 1 pattern {}
        pins_dip {} far_dip {} pins_peak {} far_peak {} supply_ma 4.0 spike {}
    } $args]
    set lead [dict get $o lead]
    set ui   [expr {[dict get $o ui_ns] * 1e-9}]
    set end  [dict get $o end]
    if {$end eq {}} {
        set end [expr {$lead + [dict get $o bits] + 1}]
    }
    set bits [dict get $o pattern]
    if {$bits eq {}} {
        set bits $pattern
    }
    set step  [expr {$ui / 64}]
    set count [expr {int(round($end * 64))}]
    set log "No. of Data Rows : [expr {$count + 1}]\n"
    foreach name {lead bits ui_ns} figure {lead_bits pattern_bits ui_ns} {
        append log "$figure = [dict get $o $name]\n"
    }
    set data "time v(data) v(outp) v(outn) v(farp) v(farn) i(vsupply)\n"
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set sent [expr {3.3 * [level $bits $ui 0.1e-9 $t]}]
        set near [expr {2 * [level $bits $ui 0.5e-9 $t] - 1}]
        set far  [expr {[dict get $o sense] * (2 * [level $bits $ui 0.5e-9 [expr {$t - [dict get $o delay] * $ui}]] - 1)}]
        set pins_cm 1.2
        set far_cm  1.2
        foreach {key sign} {pins_dip -1 pins_peak 1} {
            if {[dict get $o $key] ne {}} {
                lassign [dict get $o $key] at height
                set pins_cm [expr {$pins_cm + $sign * [triangle $t [expr {$at * $ui}] $step $height]}]
            }
        }
        foreach {key sign} {far_dip -1 far_peak 1} {
            if {[dict get $o $key] ne {}} {
                lassign [dict get $o $key] at height
                set far_cm [expr {$far_cm + $sign * [triangle $t [expr {$at * $ui}] $step $height]}]
            }
        }
        set supply [expr {-1e-3 * [dict get $o supply_ma]}]
        if {[dict get $o spike] ne {}} {
            lassign [dict get $o spike] at height
            set supply [expr {$supply - 1e-3 * [triangle $t [expr {$at * $ui}] $step $height]}]
        }
        set a [dict get $o amplitude]
        append data [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e\n" $t $sent \
            [expr {$pins_cm + $a * $near}] [expr {$pins_cm - $a * $near}] \
            [expr {$far_cm + 0.5 * $a * $far}] [expr {$far_cm - 0.5 * $a * $far}] $supply]
    }
    return [list $log $data]
}

proc figures {args} {
    return [prbs::figures {*}[drawn {*}$args]]
}

proc figure {name args} {
    return [dict get [figures {*}$args] $name]
}

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

set clean [drawn]

# ------------------------------------------------------------------------------
# Figures of a clean run
# ------------------------------------------------------------------------------
test clean-eye {a far end of +-175 mV with 0.5 ns edges opens 350 mV} -body {
    near [dict get [prbs::figures {*}$clean] eye_height_mv] 350.0
} -result 1

test clean-common-mode {a flat common mode reads 1.2 V at both extremes and no peak-to-peak} -body {
    set result [prbs::figures {*}$clean]
    list [near [dict get $result vcm_min_v] 1.2] [near [dict get $result vcm_max_v] 1.2] \
        [near [dict get $result vcm_pp_mv] 0.0]
} -result {1 1 1}

test clean-supply {a supply delivering 4 mA reads 4 mA} -body {
    near [dict get [prbs::figures {*}$clean] isupply_ma] 4.0
} -result 1

test figure-names {the post script prints the five figures and the eye's place} -body {
    dict keys [prbs::figures {*}$clean]
} -result {vcm_min_v vcm_max_v vcm_pp_mv isupply_ma eye_height_mv eye_latency_ui eye_phase}

# ------------------------------------------------------------------------------
# Eye search
# ------------------------------------------------------------------------------
test delay-1.5-ui {a far end 1.5 UI late opens the same eye, at a latency of 1 UI} -body {
    set result [figures delay 1.5]
    list [near [dict get $result eye_height_mv] 350.0] [dict get $result eye_latency_ui]
} -result {1 1}

test delay-2.5-ui {a far end 2.5 UI late opens the same eye, at a latency of 2 UI} -body {
    set result [figures delay 2.5]
    list [near [dict get $result eye_height_mv] 350.0] [dict get $result eye_latency_ui]
} -result {1 2}

test delays-equal {the eyes of the 1.5 and 2.5 UI copies are equal to 1 nV} -body {
    near [figure eye_height_mv delay 1.5] [figure eye_height_mv delay 2.5] 1e-6
} -result 1

test delay-4.4-ui {a far end 4.4 UI late still opens within the searched latencies} -body {
    near [figure eye_height_mv delay 4.4] 350.0
} -result 1

# Two eyes at one latency whose best phases swap places
proc phase_samples {best} {
    global pattern
    set samples {}
    foreach bit $pattern {
        for {set phase 0} {$phase < 32} {incr phase} {
            set height [expr {$phase == $best ? 0.2 : ($phase == 31 - $best ? 0.1 : 0.05)}]
            lappend samples [expr {$bit ? $height : -$height}]
        }
    }
    return $samples
}

test best-phase-early {the taller of two openings is picked when it comes first} -body {
    lassign [prbs::eye [phase_samples 5] [concat {0 0 0 0} $pattern]] height latency phase
    list [near $height 0.4] $latency $phase
} -result {1 0 5}

test best-phase-late {the taller of two openings is picked when it comes last} -body {
    lassign [prbs::eye [phase_samples 26] [concat {0 0 0 0} $pattern]] height latency phase
    list [near $height 0.4] $latency $phase
} -result {1 0 26}

test no-opening {a far end of the wrong sense finds no opening and fails} -body {
    outcome {figures sense -1}
} -match glob -result {prbs: no eye opening at any of 32 phases and 5 latencies, the best is -* mV*}

test opening-just-above-zero {an opening of 0.1 mV passes} -body {
    near [figure eye_height_mv amplitude 0.00005] 0.1
} -result 1

test opening-zero {an opening of exactly zero fails} -body {
    outcome {figures amplitude 0.0}
} -match glob -result {prbs: no eye opening*the best is 0 mV*}

# ------------------------------------------------------------------------------
# Extremes
# ------------------------------------------------------------------------------
test least-both-orders {the least of two unequal values is the same in both orders} -body {
    list [prbs::least {1.1 1.05}] [prbs::least {1.05 1.1}]
} -result {1.05 1.05}

test greatest-both-orders {the greatest of two unequal values is the same in both orders} -body {
    list [prbs::greatest {1.3 1.35}] [prbs::greatest {1.35 1.3}]
} -result {1.35 1.35}

test dip-pins-lower {a dip at the pins below one at the far end sets the least} -body {
    near [figure vcm_min_v pins_dip {60 0.15} far_dip {90 0.1}] 1.05
} -result 1

test dip-far-lower {a dip at the far end below one at the pins sets the least} -body {
    near [figure vcm_min_v pins_dip {60 0.1} far_dip {90 0.15}] 1.05
} -result 1

test peak-pins-higher {a peak at the pins above one at the far end sets the greatest} -body {
    near [figure vcm_max_v pins_peak {60 0.15} far_peak {90 0.1}] 1.35
} -result 1

test peak-far-higher {a peak at the far end above one at the pins sets the greatest} -body {
    near [figure vcm_max_v pins_peak {60 0.1} far_peak {90 0.15}] 1.35
} -result 1

test peak-to-peak-pins-only {the peak-to-peak figure reads the pins alone} -body {
    set result [figures pins_dip {60 0.04} pins_peak {70 0.03} far_dip {90 0.2}]
    list [near [dict get $result vcm_pp_mv] 70.0] [near [dict get $result vcm_min_v] 1.0]
} -result {1 1}

test dip-before-pattern {a dip in the lead-in counts for nothing} -body {
    near [figure vcm_min_v pins_dip {10 0.3}] 1.2
} -result 1

test dip-last-point {a dip at the pattern's last point counts} -body {
    near [figure vcm_min_v pins_dip {143.5 0.3}] 0.9
} -result 1

# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------
test supply-spike-inside {a spike inside the pattern adds its charge over one period} -body {
    # a triangle of 10 mA over two grid steps of 2.5/64 ns holds 10 mA * 2.5/64 ns
    set expected [expr {4.0 + 10.0 / 64 / 127}]
    near [figure isupply_ma spike {80 10.0}] $expected 1e-9
} -result 1

test supply-spike-outside {a spike in the lead-in adds nothing} -body {
    near [figure isupply_ma spike {8 10.0}] 4.0 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Pattern and run length
# ------------------------------------------------------------------------------
# One period of a PRBS6, 63 bits from six ones
proc prbs6 {} {
    set bits {}
    set state {1 1 1 1 1 1}
    for {set index 0} {$index < 63} {incr index} {
        lappend bits [lindex $state 0]
        set state [concat [lrange $state 1 end] [expr {[lindex $state 0] ^ [lindex $state 1]}]]
    }
    return $bits
}

test whole-period {the reference is one whole period} -body {
    outcome {prbs::whole_period $pattern}
} -result ok

test period-bit-flipped {one flipped bit is no longer one whole period} -body {
    set bits $pattern
    lset bits 60 [expr {1 - [lindex $bits 60]}]
    outcome {prbs::whole_period $bits}
} -match glob -result {prbs: the pattern is not one whole PRBS7 period*}

test period-short {126 bits are not one period} -body {
    outcome {prbs::whole_period [lrange $pattern 0 125]}
} -result {prbs: the pattern holds 126 bits, not one period of 127}

test period-63 {a PRBS6 repeated to 127 bits fails} -body {
    set prbs6 [prbs6]
    outcome {prbs::whole_period [lrange [concat $prbs6 $prbs6 $prbs6] 0 126]}
} -match glob -result {prbs: the pattern is not one whole PRBS7 period*}

test sent-pattern-short {a serializer repeating after 63 bits fails the run} -body {
    outcome {figures pattern [prbs6]}
} -match glob -result {prbs: the pattern is not one whole PRBS7 period*}

test bits-126 {a deck that runs 126 bits fails} -body {
    outcome {figures bits 126 end 144}
} -result {prbs: the deck ran 126 bits, fewer than one period of 127}

test bits-127 {a deck that runs 127 bits passes} -body {
    outcome {figures bits 127}
} -result ok

test lead-3 {three bits of lead-in cannot serve a latency of 4 UI} -body {
    outcome {figures lead 3}
} -result {prbs: the deck's 3 bits of lead-in are fewer than the 4 UIs of latency searched}

test lead-4 {four bits of lead-in pass} -body {
    outcome {figures lead 4}
} -result ok

test ends-early {a run that ends 1/64 UI before the pattern's end fails} -body {
    outcome {figures end [expr {16 + 127.5 - 1.0 / 64}]}
} -result {prbs: the run ended at 358.7 ns, before the pattern's end at 358.8 ns}

test ends-late {a run that ends 1/64 UI after the pattern's end passes} -body {
    outcome {figures end [expr {16 + 127.5 + 1.0 / 64}]}
} -result ok

test data-flat {data that never switches fails} -body {
    lassign $clean log data
    set lines [split [string trim $data] \n]
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend flat [lreplace $line 1 1 0.0]
    }
    outcome {prbs::figures $log [join $flat \n]}
} -result {prbs: data never switches}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
test setting-missing {a log without pattern_bits fails} -body {
    lassign $clean log data
    regsub -line {^pattern_bits = .*$} $log {} log
    outcome {prbs::figures $log $data}
} -result {prbs: the deck printed 0 lines of pattern_bits, not one}

test setting-twice {a log with ui_ns twice fails} -body {
    lassign $clean log data
    outcome {prbs::figures "$log\nui_ns = 2.5\n" $data}
} -result {prbs: the deck printed 2 lines of ui_ns, not one}

test setting-garbled {a UI that is no number fails} -body {
    lassign $clean log data
    regsub -line {^ui_ns = .*$} $log {ui_ns = 2.5e-0x} log
    outcome {prbs::figures $log $data}
} -result {prbs: garbled ui_ns: 2.5e-0x}

test setting-fraction {a lead-in that is no whole count fails} -body {
    lassign $clean log data
    regsub -line {^lead_bits = .*$} $log {lead_bits = 16.5} log
    outcome {prbs::figures $log $data}
} -result {prbs: lead_bits is not a whole count: 16.5}

test column-missing {waveforms without v(farn) fail} -body {
    lassign $clean log data
    set lines [split [string trim $data] \n]
    set cut {}
    foreach line $lines {
        lappend cut [join [lreplace $line 5 5] " "]
    }
    outcome {prbs::figures $log [join $cut \n]}
} -result {prbs: the waveforms' header is not "time v(data) v(outp) v(outn) v(farp) v(farn) i(vsupply)": time v(data) v(outp) v(outn) v(farp) i(vsupply)}

test line-short {a line of six values fails} -body {
    lassign $clean log data
    set lines [split [string trim $data] \n]
    lset lines 100 [lrange [lindex $lines 100] 0 5]
    outcome {prbs::figures $log [join $lines \n]}
} -match glob -result {prbs: garbled line 101 of the waveforms: *}

test line-nan {a value of nan fails} -body {
    lassign $clean log data
    set lines [split [string trim $data] \n]
    lset lines 200 [lreplace [lindex $lines 200] 4 4 nan]
    outcome {prbs::figures $log [join $lines \n]}
} -match glob -result {prbs: garbled line 201 of the waveforms: *}

test time-repeated {a time that does not rise fails} -body {
    lassign $clean log data
    set lines [split [string trim $data] \n]
    lset lines 301 [lreplace [lindex $lines 301] 0 0 [lindex [lindex $lines 300] 0]]
    outcome {prbs::figures $log [join $lines \n]}
} -result {prbs: time does not rise at line 302 of the waveforms}

test waveforms-empty {waveforms with a header alone fail} -body {
    lassign $clean log data
    outcome {prbs::figures $log "time v(data) v(outp) v(outn) v(farp) v(farn) i(vsupply)\n"}
} -result {prbs: the waveforms hold fewer than two points}

# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------
# values.csv of a whole run and of the 50 ohm run, with rows changed or dropped
# ("-") by name and place
proc run_values {name args} {
    global scratch
    set rows [dict create \
        {vod tt} {353.4 353.5} {isupply tt} {3.667 3.668} {zdiff tt} 5406 \
        {eye_height {tt tedge_ns=0.1 ui_ns=2.5}} 356.6 {eye_height {tt tedge_ns=0.5 ui_ns=2.5}} 356.0 \
        {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} 4.02 {isupply_switching {tt tedge_ns=0.5 ui_ns=2.5}} 4.2]
    return [values_file $name $rows $args]
}

proc far_values {name args} {
    set rows [dict create {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} 237.7]
    return [values_file ${name}_far $rows $args]
}

proc values_file {name rows changes} {
    global scratch
    foreach {key value} $changes {
        dict set rows $key $value
    }
    set text "row,where,value,unit,netlist\n"
    dict for {key values} $rows {
        lassign $key row where
        if {$values eq "-"} {
            continue
        }
        foreach value $values {
            append text "$row,$where,$value,x,layout\n"
        }
    }
    set path [file join $scratch $name.csv]
    files::spit $path $text
    return $path
}

# Verdicts of the three comparisons, with the predriver at 0.7 mA
proc verdicts {run far} {
    set rows [prbs::hand $run $far 0.7]
    return [lmap entry $rows {
        lassign $entry name simulated hand unit tolerance
        expr {abs(($simulated - $hand) / $hand) <= $tolerance ? "$name pass" : "$name miss"}
    }]
}

# Hand figures of the files above: the swing is the mean Vod of 353.45 mV
# times 2 (50 || 5406) / (100 || 5406) = 1.009164, the 50 ohm eye 356.6 mV
# times (33.33 || 5406) / (50 || 5406) = 0.668709, and the supply 3.6675 mA
# plus 0.7 mA at one edge a UI times the pattern's 64 edges in 127 UI.
set ratio    0.6687094
set swing    [expr {353.45 * 1.0091642}]
set third    [expr {356.6 * $ratio}]
set supply   [expr {3.6675 + 0.7 * 64 / 127.0}]

test hand-figures {the hand figures equal the ones worked out above} -body {
    set rows [prbs::hand [run_values figures] [far_values figures] 0.7]
    lmap entry $rows expected [list $swing $third $supply] {
        near [lindex $entry 2] $expected [expr {1e-5 * $expected}]
    }
} -result {1 1 1}

test hand-tolerances {the eyes take 5% and the supply current 3%} -body {
    lmap entry [prbs::hand [run_values tolerances] [far_values tolerances] 0.7] {lindex $entry 4}
} -result {0.05 0.05 0.03}

test hand-pass {figures near their hand values pass} -body {
    verdicts [run_values pass {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $supply] [far_values pass]
} -result {{eye_100 pass} {eye_50 pass} {isupply pass}}

test eye-just-low {an eye 5.1% below the swing misses} -body {
    set eye [expr {0.949 * $swing}]
    verdicts [run_values eye_low {eye_height {tt tedge_ns=0.1 ui_ns=2.5}} $eye \
        {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $supply] \
        [far_values eye_low {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} [expr {$ratio * $eye}]]
} -result {{eye_100 miss} {eye_50 pass} {isupply pass}}

test eye-just-in {an eye 4.9% above the swing passes} -body {
    set eye [expr {1.049 * $swing}]
    verdicts [run_values eye_high {eye_height {tt tedge_ns=0.1 ui_ns=2.5}} $eye \
        {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $supply] \
        [far_values eye_high {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} [expr {$ratio * $eye}]]
} -result {{eye_100 pass} {eye_50 pass} {isupply pass}}

test eye-50-half {a 50 ohm eye at half the 100 ohm eye misses} -body {
    verdicts [run_values half {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $supply] \
        [far_values half {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} 178.3]
} -result {{eye_100 pass} {eye_50 miss} {isupply pass}}

test eye-50-just-high {a 50 ohm eye 5.1% above two thirds misses} -body {
    verdicts [run_values third_high {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $supply] \
        [far_values third_high {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} [expr {1.051 * $third}]]
} -result {{eye_100 pass} {eye_50 miss} {isupply pass}}

test supply-just-high {a supply current 3.1% above the sum misses} -body {
    verdicts [run_values supply_high {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} [expr {1.031 * $supply}]] \
        [far_values supply_high]
} -result {{eye_100 pass} {eye_50 pass} {isupply miss}}

test supply-just-in {a supply current 2.9% below the sum passes} -body {
    verdicts [run_values supply_low {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} [expr {0.971 * $supply}]] \
        [far_values supply_low]
} -result {{eye_100 pass} {eye_50 pass} {isupply pass}}

test supply-without-predriver {a supply current equal to the dc bench's misses} -body {
    verdicts [run_values supply_dc {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} 3.6675] [far_values supply_dc]
} -result {{eye_100 pass} {eye_50 pass} {isupply miss}}

test supply-predriver-halved {half the predriver's charge misses} -body {
    set halved [expr {3.6675 + 0.35 * 64 / 127.0}]
    verdicts [run_values supply_half {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $halved] [far_values supply_half]
} -result {{eye_100 pass} {eye_50 pass} {isupply miss}}

test supply-predriver-doubled {twice the predriver's charge misses} -body {
    set doubled [expr {3.6675 + 1.4 * 64 / 127.0}]
    verdicts [run_values supply_twice {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} $doubled] [far_values supply_twice]
} -result {{eye_100 pass} {eye_50 pass} {isupply miss}}

# ------------------------------------------------------------------------------
# Predriver run
# ------------------------------------------------------------------------------
test predriver-netlist {predriver devices move from vdd to vpre, and vpre closes the block} -body {
    set text ".subckt lvds_tx vdd vss inp inn ibias vref outp outn\nXMtop ptop vcmfb vdd vdd sg13_hv_pmos w=5u\n"
    append text "XMprepfp gppb inn vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2\n"
    append text "XMprepfn gppb inn vss vss sg13_hv_nmos w=4u l=0.45u ng=1\n.ends lvds_tx"
    split [prbs::predriver_netlist $text] \n
} -result {{.subckt lvds_tx vdd vss inp inn ibias vref outp outn} {XMtop ptop vcmfb vdd vdd sg13_hv_pmos w=5u} {XMprepfp gppb inn vpre vpre sg13_hv_pmos w=10u l=0.4u ng=2} {XMprepfn gppb inn vss vss sg13_hv_nmos w=4u l=0.45u ng=1} {vpre vdd vpre 0} {.ends lvds_tx}}

test predriver-netlist-none {a netlist without predriver devices on vdd fails} -body {
    outcome {prbs::predriver_netlist ".subckt lvds_tx vdd vss\nXMtop ptop vcmfb vdd vdd sg13_hv_pmos\n.ends lvds_tx"}
} -result {prbs: the netlist has no predriver device on vdd}

test predriver-netlist-unended {a netlist without .ends lvds_tx fails} -body {
    outcome {prbs::predriver_netlist ".subckt lvds_tx vdd vss\nXMprepfp gppb inn vdd vdd sg13_hv_pmos\n"}
} -result {prbs: the netlist does not end lvds_tx once}

test predriver-figure-missing {a run that prints no predriver_ma fails} -body {
    outcome {prbs::predriver_figure "Circuit: * predriver\npredriver = 7.2e-04\n"}
} -result {prbs: the predriver run printed no single positive predriver_ma}

test predriver-figure-garbled {a predriver_ma that is no number fails} -body {
    outcome {prbs::predriver_figure "predriver_ma = nan\n"}
} -result {prbs: the predriver run printed no single positive predriver_ma}

test predriver-figure-twice {a predriver_ma printed twice fails} -body {
    outcome {prbs::predriver_figure "predriver_ma = 0.72\npredriver_ma = 0.72\n"}
} -result {prbs: the predriver run printed no single positive predriver_ma}

# Gate capacitance of a sized device, channel by the oxide of the kit's toxo
# and both overlaps by lov, in fF: 4.650 fF/um2 and 0.297 fF/um for the NMOS,
# 4.972 fF/um2 and 0.172 fF/um for the PMOS
proc gate_ff {entry {channel 1}} {
    set oxide   [dict get {sg13_hv_nmos 4.650 sg13_hv_pmos 4.972} [dict get $entry type]]
    set overlap [dict get {sg13_hv_nmos 0.297 sg13_hv_pmos 0.172} [dict get $entry type]]
    set width   [expr {[dict get $entry finger_w] * [dict get $entry fingers]}]
    return [expr {$channel * $oxide * $width * [dict get $entry l] + 2 * $overlap * $width}]
}

# C V f of the four chains at one edge a UI: each node rises once in two UI
proc predriver_bound_ma {channel} {
    global root
    set sizes [sizes::read [file join $root design lvds_tx.sizes.tcl]]
    set total 0.0
    foreach {stage switch} {pre_pgate switch_p pre_ngate switch_n} {
        set middle [expr {[gate_ff [dict get $sizes ${stage}_n] $channel] + [gate_ff [dict get $sizes ${stage}_p] $channel]}]
        set total [expr {$total + 2 * ($middle + [gate_ff [dict get $sizes $switch] $channel])}]
    }
    return [expr {1e3 * $total * 1e-15 * 3.3 / (2 * 2.5e-9)}]
}

test predriver-run {the predriver's current at one edge a UI lies between the C V f of its gates' overlaps and of their whole oxide} -body {
    set current [prbs::predriver_ma [file join $scratch predriver]]
    list [expr {$current > [predriver_bound_ma 0]}] [expr {$current < [predriver_bound_ma 1]}]
} -result {1 1}

test transitions {PRBS7 changes 64 times round its period} -body {
    prbs::transitions $pattern
} -result 64

test transitions-both-ends {a change across the period's ends counts} -body {
    list [prbs::transitions {1 0 0}] [prbs::transitions {0 0 1}]
} -result {2 2}

test hand-row-missing {a whole run without the zdiff row fails} -body {
    outcome {prbs::hand [run_values no_zdiff {zdiff tt} -] [far_values no_zdiff] 0.7}
} -result "prbs: [file join $scratch no_zdiff.csv] holds no zdiff at tt"

test hand-far-missing {a 50 ohm run without its eye fails} -body {
    outcome {prbs::hand [run_values no_far] [far_values no_far {eye_height {tt far_ohm=50.0 tedge_ns=0.1 ui_ns=2.5}} -] 0.7}
} -result "prbs: [file join $scratch no_far_far.csv] holds no eye_height at tt far_ohm=50 tedge_ns=0.1 ui_ns=2.5"

test hand-far-at-100 {a far run at 100 ohm does not stand for the 50 ohm run} -body {
    outcome {prbs::hand [run_values at_100] [run_values at_100_far] 0.7}
} -match glob -result {prbs: * holds no eye_height at tt far_ohm=50 *}

test hand-eye-twice {two eyes at one place fail} -body {
    outcome {prbs::hand [run_values twice {eye_height {tt tedge_ns=0.1 ui_ns=2.5}} {356.6 350.0}] [far_values twice] 0.7}
} -result "prbs: [file join $scratch twice.csv] holds 2 values of eye_height at one place, not one"

test hand-garbled {a value that is no number fails} -body {
    outcome {prbs::hand [run_values garbled {zdiff tt} 5.4e3x] [far_values garbled] 0.7}
} -result "prbs: garbled line of [file join $scratch garbled.csv]: zdiff,tt,5.4e3x,x,layout"

test hand-header {a file without the header of values.csv fails} -body {
    set path [file join $scratch headless.csv]
    files::spit $path "vod,tt,353.4,mV,layout\n"
    outcome {prbs::hand $path [far_values headless] 0.7}
} -result "prbs: [file join $scratch headless.csv] does not start with the header of values.csv"

test hand-file-missing {a missing values.csv fails} -body {
    outcome {prbs::hand [file join $scratch none.csv] [far_values none] 0.7}
} -result "prbs: cannot read [file join $scratch none.csv]"

test hand-command-miss {the hand command exits 1 on a miss and prints the row} -body {
    set status 0
    set run [run_values command {isupply_switching {tt tedge_ns=0.1 ui_ns=2.5}} 3.6675]
    if {[catch {exec tclsh [file join $root benches prbs.tcl] hand $run [far_values command] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regexp -line {^isupply .* FAIL$} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Start of each run
# ------------------------------------------------------------------------------
# The fixtures are the logs of two runs at ss_cold_high with 0.5 ns edges on
# the extracted block, before and after the active-low reset, each with its
# table of node voltages cut out
set fixtures [file join $root tests fixtures]
set fallback_log [files::slurp [file join $fixtures prbs_fallback_run.log]]
set started_log  [files::slurp [file join $fixtures prbs_started_run.log]]

# A folder of the bench's runs, one point a name and log text, "-" for none
proc runs {name args} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach {point text} $args {
        file mkdir [file join $folder $point]
        if {$text ne "-"} {
            files::spit [file join $folder $point run.log] $text
        }
    }
    return $folder
}

test start-clean {runs that start from an operating point pass} -body {
    prbs::check_start [runs clean tt_tedge_ns_0.1 $started_log ss_cold_high_tedge_ns_0.5 $started_log]
} -output "summary  2 of 2 runs start from an operating point\n" -result 1

test start-fallback {a run that falls back to the transient op fails and is named} -body {
    prbs::check_start [runs fallback tt_tedge_ns_0.1 $started_log ss_cold_high_tedge_ns_0.5 $fallback_log]
} -output "start  ss_cold_high_tedge_ns_0.5  \"Note: Transient op started\", \"Warning: source stepping failed\"\nsummary  1 of 2 runs start from an operating point\n" -result 0

test start-source-stepping {a failed source stepping alone fails} -body {
    set text [string map {"Note: Transient op started\n" ""} $fallback_log]
    prbs::check_start [runs source ff_cold_tedge_ns_0.1 $text]
} -output "start  ff_cold_tedge_ns_0.1  \"Warning: source stepping failed\"\nsummary  0 of 1 runs start from an operating point\n" -result 0

test start-unfinished {a log that ends before the transient's end fails} -body {
    set text [string range $started_log 0 [string first "No. of Data Rows" $started_log]-1]
    prbs::check_start [runs unfinished tt_tedge_ns_0.5 $text]
} -output "start  tt_tedge_ns_0.5  no finished transient\nsummary  0 of 1 runs start from an operating point\n" -result 0

test start-log-missing {a point without its log fails} -body {
    set folder [runs no_log tt_tedge_ns_0.1 $started_log tt_tedge_ns_0.5 -]
    outcome {prbs::check_start $folder}
} -result "prbs: cannot read [file join $scratch no_log tt_tedge_ns_0.5 run.log]"

test start-no-runs {a folder without runs fails} -body {
    set folder [runs none]
    file mkdir $folder
    outcome {prbs::check_start $folder}
} -result "prbs: [file join $scratch none] holds no run of the bench"

# ------------------------------------------------------------------------------
# Step against the ring rows
# ------------------------------------------------------------------------------
set limits_path [file join $root signoff lvds_tx.limits.toml]
set low_least   [expr {4 * [dict get $prbs::resolution ring_vcm_low]}]
set high_least  [expr {4 * [dict get $prbs::resolution ring_vcm_high]}]

# values.csv with both ring rows at every corner of the limits and both edges,
# 80 mV inside each row, with readings changed ("-" drops one) by row and place
proc ring_values {name args} {
    global limits_path
    set rows [dict create]
    foreach corner [dict get [spec::limits $limits_path] corners] {
        foreach edge {0.1 0.5} {
            set where "[dict get $corner name] tedge_ns=$edge ui_ns=2.5"
            dict set rows [list ring_vcm_low $where] 1.08
            dict set rows [list ring_vcm_high $where] 1.32
        }
    }
    return [values_file $name $rows $args]
}

test step-clean {readings well inside both rows pass} -body {
    prbs::check_step [ring_values clean] $limits_path
} -output "summary  44 of 44 ring readings stand over 4 times the step's resolution\n" -result 1

test step-low-just-under {a low margin 0.1 mV under four resolutions fails and is named} -body {
    set value [expr {1.0 + $low_least - 0.0001}]
    prbs::check_step [ring_values low_under {ring_vcm_low {ss_cold_high tedge_ns=0.5 ui_ns=2.5}} $value] $limits_path
} -match glob -output "step  ring_vcm_low at ss_cold_high tedge_ns=0.5 ui_ns=2.5  margin *\nsummary  43 of 44 *" -result 0

test step-low-just-over {a low margin 0.1 mV over four resolutions passes} -body {
    set value [expr {1.0 + $low_least + 0.0001}]
    prbs::check_step [ring_values low_over {ring_vcm_low {ss_cold_high tedge_ns=0.5 ui_ns=2.5}} $value] $limits_path
} -match glob -output "summary  44 of 44 *" -result 1

test step-high-just-under {a high margin 0.1 mV under four resolutions fails and is named} -body {
    set value [expr {1.4 - $high_least + 0.0001}]
    prbs::check_step [ring_values high_under {ring_vcm_high {ff_cold tedge_ns=0.1 ui_ns=2.5}} $value] $limits_path
} -match glob -output "step  ring_vcm_high at ff_cold tedge_ns=0.1 ui_ns=2.5  margin *\nsummary  43 of 44 *" -result 0

test step-high-just-over {a high margin 0.1 mV over four resolutions passes} -body {
    set value [expr {1.4 - $high_least - 0.0001}]
    prbs::check_step [ring_values high_over {ring_vcm_high {ff_cold tedge_ns=0.1 ui_ns=2.5}} $value] $limits_path
} -match glob -output "summary  44 of 44 *" -result 1

test step-past-row {a reading past its row fails the step as well} -body {
    prbs::check_step [ring_values past {ring_vcm_low {tt tedge_ns=0.1 ui_ns=2.5}} 0.99] $limits_path
} -match glob -output "step  ring_vcm_low at tt tedge_ns=0.1 ui_ns=2.5  margin -10.0 mV *" -result 0

test step-point-missing {a ring row without one of its points fails} -body {
    set path [ring_values missing {ring_vcm_high {sf_cold tedge_ns=0.5 ui_ns=2.5}} -]
    outcome {prbs::check_step $path $limits_path}
} -result "prbs: [file join $scratch missing.csv] holds 21 readings of ring_vcm_high, not one at each of 22 points"

test step-point-twice {a ring row with two readings at one point fails} -body {
    set path [ring_values twice]
    set channel [open $path a]
    puts $channel "ring_vcm_low,tt tedge_ns=0.1 ui_ns=2.5,1.08,x,layout"
    close $channel
    outcome {prbs::check_step $path $limits_path}
} -result "prbs: [file join $scratch twice.csv] holds two readings of ring_vcm_low at tt tedge_ns=0.1 ui_ns=2.5"

test step-garbled {a reading that is no number fails} -body {
    set path [ring_values garbled {ring_vcm_low {tt tedge_ns=0.5 ui_ns=2.5}} nan]
    outcome {prbs::check_step $path $limits_path}
} -result "prbs: garbled line of [file join $scratch garbled.csv]: ring_vcm_low,tt tedge_ns=0.5 ui_ns=2.5,nan,x,layout"

test step-file-missing {a missing values.csv fails} -body {
    outcome {prbs::check_step [file join $scratch none.csv] $limits_path}
} -result "prbs: cannot read [file join $scratch none.csv]"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc post {folder} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root benches prbs.tcl] figures $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test command-prints {the post script prints each figure as name = number} -body {
    set folder [file join $scratch clean]
    file mkdir $folder
    lassign $clean log data
    files::spit [file join $folder run.log] $log
    files::spit [file join $folder prbs.dat] $data
    lassign [post $folder] status output
    list $status [regexp -all -line {^[a-z_]+ = -?[0-9.e+-]+$} $output]
} -result {0 7}

test command-waveforms-missing {a run folder without waveforms fails} -body {
    set folder [file join $scratch no_waveforms]
    file mkdir $folder
    files::spit [file join $folder run.log] [lindex $clean 0]
    post $folder
} -result [list 1 "prbs: cannot read [file join $scratch no_waveforms prbs.dat]"]

test command-no-folder {no folder and no SIGNOFF_DIR fails} -body {
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches prbs.tcl] figures 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
} -result {1 {prbs: no folder given and SIGNOFF_DIR is not set}}

cleanupTests
