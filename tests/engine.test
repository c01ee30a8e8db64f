# ==============================================================================
# engine.test    Sizing engine rules and hand checks
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set tables [file join $root build tables]
source [file join $root alavex cmfb.tcl]
source [file join $root checks predriver_sweep.tcl]

set scratch [file join $root build tests engine]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A copy of a targets file with one rule or target line replaced
proc targets_with {name base key value} {
    global scratch
    set lines {}
    foreach line [split [files::slurp $base] \n] {
        if {[regexp "^\\s*$key\\s" $line]} {
            set line [regsub "^(\\s*$key\\s+)\\S+" $line "\\1$value"]
        }
        lappend lines $line
    }
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# The locked limits with only the corners named, in that order, and targets
# that read them. The path is relative to the project root, as the targets
# file requires.
proc two_corners {name first second} {
    global root scratch
    set text [files::slurp [file join $root signoff lvds_tx.limits.toml]]
    set head [string range $text 0 [expr {[string first {[[corner]]} $text] - 1}]]
    set rows [string range $text [string first {[[spec]]} $text] end]
    set blocks [dict create]
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        regexp {name\s*=\s*"([^"]+)"} $block -> corner
        dict set blocks $corner "[string trim $block]\n\n"
    }
    set limits [file join build tests engine limits_$name.toml]
    set channel [open [file join $root $limits] w]
    puts -nonewline $channel "$head[dict get $blocks $first][dict get $blocks $second]$rows"
    close $channel
    return [targets_with targets_$name [file join $root spec lvds_tx.tcl] limits $limits]
}

proc sized {path} {
    global tables
    return [engine::size [spec::design $path] $tables]
}

# The whole sizing of the committed targets, made once for the hand checks
proc committed {} {
    global root committed_result
    if {![info exists committed_result]} {
        set committed_result [cmfb::size [sized [file join $root spec lvds_tx.tcl]]]
    }
    return $committed_result
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [expr {[string match $pattern $message] ? "error" : "wrong error: $message"}]
}

# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------
# Rs follows the kit's rhigh at res_typ: 1360 ohm/sq over the drawn width less
# 0.08 um, and 80 ohm um of head at each end. The finger count of the tail is
# rounded, so the current lands within half a finger of the target.
test hand-tail {the tail current at tt against Vod over 100 ohm and 2 Rs} -body {
    set result [committed]
    set sense [dict get $result sizes sense]
    set rs [expr {1360.0 * [dict get $sense l] / ([dict get $sense w] - 0.08) + 2.0 * 80.0 / [dict get $sense w]}]
    set load [expr {1.0 / (1.0 / 100.0 + 1.0 / (2.0 * $rs))}]
    set hand [expr {0.350 / $load}]
    set fingers [dict get $result sizes tail fingers]
    expr {abs([dict get $result itail] / $hand - 1.0) < 0.5 / $fingers + 0.01}
} -result 1

test hand-top {the top's overdrive against the square law of its gm/ID} -body {
    set result [committed]
    set top [dict get $result sizes top]
    set corner [dict create process tt temp 27]
    set density [expr {[dict get $result itail] / ([dict get $top fingers] * [dict get $top finger_w])}]
    set point [tables::mos $tables [dict create device sg13_hv_pmos process tt temp 27 \
        finger_w [dict get $top finger_w] l [dict get $top l] vsb 0 vds 1.9 id_w $density]]
    set overdrive [expr {[dict get $point vgs] - [dict get $point vth]}]
    set square [expr {2.0 / [dict get $point gm_id]}]
    list [expr {$overdrive > 0.1}] [expr {abs($overdrive / $square - 1.0) < 0.2}]
} -result {1 1}

test sizes-on-grid {every size of the committed run passes the sizes check} -body {
    dict for {name entry} [dict get [committed] sizes] {
        sizes::check $name $entry
    }
    dict size [dict get [committed] sizes]
} -result 16

test sizes-text {the written sizes read back as the same dict} -body {
    set path [file join $scratch written.tcl]
    set channel [open $path w]
    puts -nonewline $channel [engine::text [dict get [committed] sizes] "alavex/alavex.tcl size spec/lvds_tx.tcl"]
    close $channel
    set back [sizes::read $path]
    set same 1
    dict for {name entry} [dict get [committed] sizes] {
        dict for {key value} $entry {
            if {$value != [dict get $back $name $key] && $value ne [dict get $back $name $key]} {
                set same 0
            }
        }
    }
    list $same [string match "# Generated by alavex/alavex.tcl size spec/lvds_tx.tcl*" [files::slurp $path]]
} -result {1 1}

# At 345 mV the nearest tail count is 35, which with the one diode finger
# leaves an even row
test tail-centred {a tail count that leaves an even row takes the next count and says so} -body {
    set result [sized [targets_with vod_345 [file join $root spec lvds_tx.tcl] vod_mv 345]]
    list [dict get $result sizes tail fingers] [dict get $result sizes bias_diode fingers] \
        [llength [lsearch -all [dict get $result notes] "centroid  35 tail fingers would leave an even row*, 36 taken"]]
} -result {36 1 1}

test amplifier-centred {the CMFB tail is even and the load has two fingers a side} -body {
    set sizes [dict get [committed] sizes]
    list [expr {[dict get $sizes ota_tail fingers] % 2}] [dict get $sizes ota_load fingers] \
        [sizes::arrays $sizes]
} -result {0 2 {}}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
test worst-order {the least slack wins whichever record comes first} -body {
    list [lindex [engine::worst {{0.20 tt} {0.05 ss_hot}}] 1] \
        [lindex [engine::worst {{0.05 ss_hot} {0.20 tt}}] 1]
} -result {ss_hot ss_hot}

test worst-tie {a tie goes to the first corner by name} -body {
    list [lindex [engine::worst {{0.1 tt} {0.1 ff_hot}}] 1] \
        [lindex [engine::worst {{0.1 ff_hot} {0.1 tt}}] 1]
} -result {ff_hot ff_hot}

test corners-order {two corners of unequal headroom in both orders give one pick} -body {
    set first  [sized [two_corners typical_first tt ss_hot]]
    set second [sized [two_corners slow_first ss_hot tt]]
    list [expr {[dict get $first sizes] eq [dict get $second sizes]}] \
        [regexp {tail .*worst headroom ss_hot} [join [dict get $first notes] \n]] \
        [regexp {tail .*worst headroom ss_hot} [join [dict get $second notes] \n]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Rules that fail
# ------------------------------------------------------------------------------
test vod-past-row {a target Vod just past the row stops the size command} -body {
    set path [targets_with vod_past [file join $root spec lvds_tx.tcl] vod_mv 375.1]
    set output [file join $scratch vod_past_sizes.tcl]
    set failed [catch {exec tclsh [file join $root alavex alavex.tcl] size $path $output} message]
    list $failed [string match "*vod_mv 375.1 mV plus its margin of 25 mV is above the max 400 mV of row vod*" $message] \
        [file exists $output]
} -result {1 1 0}

test tail-headroom {a tail share that no width or length meets names the tail and a corner} -body {
    set path [targets_with tail_tight [two_corners typical_first tt ss_hot] tail_share 0.05]
    fails {sized $path} "engine: tail: no characterised finger width and length fits*over at ss_hot)"
} -result error

test top-headroom {a top share that no width or length meets names the top and a corner} -body {
    set path [targets_with top_tight [two_corners typical_first tt ss_hot] top_share 0.02]
    fails {sized $path} "engine: top: no characterised finger width and length fits*over at ss_hot)"
} -result error

test sense-error {a sense error above its most fails at the corner that loses most} -body {
    set path [targets_with sense_loose [file join $root spec lvds_tx.tcl] sense_error_pct 0.9]
    fails {sized $path} "engine: sense: 2 Rs takes *% of the tail current at ff_hot, above 1%"
} -result error

test no-tables {a folder without tables fails} -body {
    fails {engine::size [spec::design [two_corners typical_first tt ss_hot]] [file join $scratch nothing]} \
        "tables: no * table*"
} -result error

test rules-missing {targets without a rule fail} -body {
    set path [file join $scratch no_rule.tcl]
    set channel [open $path w]
    puts $channel [string map {"    fanout                  4\n" ""} [files::slurp [file join $root spec lvds_tx.tcl]]]
    close $channel
    fails {spec::targets $path} "*rules has no fanout"
} -result error

test pair-gm-id {a pair gm/ID that no length or finger count reaches fails} -body {
    set path [targets_with pair_strong [file join $root spec lvds_tx.tcl] pair_gm_id 40]
    fails {cmfb::size [sized $path]} "engine: ota pair: no characterised length and finger count keeps gm/ID at 40*"
} -result error

test compensation-out-of-reach {a phase margin that 50 Miller units do not reach fails at its point} -body {
    set path [targets_with margin_wide [file join $root spec lvds_tx.tcl] phase_margin 35]
    fails {cmfb::size [sized $path]} "engine: compensation: 50 Miller units leave * deg at ss, 3.6 V, -40 C, line 1, *, below 95 deg"
} -result error

test committed-sizes {the committed sizes file is what the engine writes} -body {
    set path [file join $scratch committed.tcl]
    set channel [open $path w]
    puts -nonewline $channel [engine::text [dict get [committed] sizes] "alavex/alavex.tcl size spec/lvds_tx.tcl"]
    close $channel
    expr {[files::slurp $path] eq [files::slurp [file join $root design lvds_tx.sizes.tcl]]}
} -result 1

# ------------------------------------------------------------------------------
# Predriver sizes that the layout draws
# ------------------------------------------------------------------------------
# The predriver rules move only the predriver, so each set of the sweep is
# sized by the predriver step on the committed switches and its sizes asked
# of the layout's rule in place of the committed ones.
proc predriver_of {name rules} {
    global root scratch tables
    set path [file join $scratch predriver_$name.tcl]
    files::spit $path [predriver_sweep::targets [dict create $name $rules] $name]
    engine::begin [spec::design $path] $tables
    return [engine::predriver [dict get [committed] switches]]
}

test predriver-sweep {each set of the sweep is refused naming a predriver device or drawn by the layout's rule} -body {
    set drawn 0
    set refused {}
    set wrong {}
    dict for {name rules} [predriver_sweep::sets [file join $root tests cases predriver sweep.tcl]] {
        if {[catch {predriver_of $name $rules} result]} {
            if {[regexp {^engine: (pre_[a-z_]+): } $result -> device]} {
                lappend refused "$name $device"
            } else {
                lappend wrong "$name: $result"
            }
            continue
        }
        set faults [sizes::drawable [dict merge [dict get [committed] sizes] $result]]
        if {[llength $faults] > 0} {
            lappend wrong "$name: $faults"
        } else {
            incr drawn
        }
    }
    list $drawn $refused $wrong
} -result {17 {{edge_200_cross_020 pre_ngate_n} {corner_250_020_3 pre_ngate_n} {corner_250_020_5 pre_ngate_n}} {}}

test predriver-refusal {a crossing that no drawable width meets names the device, the corner and the bound} -body {
    fails {predriver_of corner_250_020_3 {gate_edge_ps 250 gate_cross 0.2 fanout 3}} \
        "engine: pre_ngate_n: the crossing at fs_hot needs sg13_hv_nmos of at most 0.8* um, under the narrowest drawable width of 0.86 um"
} -result error

# A characterised width under the least finger is never given, so tables
# with 0.655 and 0.66 um widths put a bound just past 0.66 um on 0.66 um and
# refuse one just under it
test least-finger {the predriver step gives the least drawable finger and nothing narrower} -setup {
    rename engine::widths widths_of_tables
    proc engine::widths {device} {
        return {0.655 0.66 0.86 1 2 4 5 10}
    }
} -body {
    list [engine::at_most sg13_hv_nmos 0.662 5] [engine::at_most sg13_hv_nmos 0.658 5] \
        [engine::at_least sg13_hv_nmos 0.5 5] [engine::at_least sg13_hv_nmos 0.7 5]
} -cleanup {
    rename engine::widths {}
    rename widths_of_tables engine::widths
} -result {{0.66 1} {} {0.66 1} {0.86 1}}

cleanupTests
