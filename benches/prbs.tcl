# ==============================================================================
# prbs.tcl    Figures and hand checks of the PRBS7 bench
# ==============================================================================

set prbs_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $prbs_root alavex files.tcl]
source [file join $prbs_root alavex spec.tcl]
source [file join $prbs_root alavex kit.tcl]
source [file join $prbs_root benches serializer.tcl]

namespace eval prbs {
    variable root $prbs_root

    # --------------------------------------------------------------------------
    # Pattern and search
    # --------------------------------------------------------------------------
    variable period      127
    variable order       7
    variable phases      32
    variable latencies   5       ;# 0 to 4 whole UIs
    variable waveforms   prbs.dat
    variable log         run.log
    variable columns     {time v(data) v(outp) v(outn) v(farp) v(farn) i(vsupply)}
    variable settings    {lead_bits pattern_bits ui_ns}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The counts and the UI that the deck echoed, each once
proc prbs::settings {text} {
    variable settings
    set result {}
    foreach name $settings {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "prbs: the deck printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        set value [lindex $found 1]
        if {![serializer::number $value] || $value <= 0} {
            error "prbs: garbled $name: $value"
        }
        dict set result $name $value
    }
    foreach name {lead_bits pattern_bits} {
        if {[dict get $result $name] != round([dict get $result $name])} {
            error "prbs: $name is not a whole count: [dict get $result $name]"
        }
        dict set result $name [expr {round([dict get $result $name])}]
    }
    return $result
}

# Columns of wrdata's output by name, with the time strictly rising
proc prbs::waveforms {text} {
    variable columns
    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    if {[regexp -all -inline {\S+} $header] ne $columns} {
        error "prbs: the waveforms' header is not \"$columns\": [string trim $header]"
    }
    set width [llength $columns]
    set result [dict create]
    foreach name $columns {
        dict set result $name {}
    }
    set last -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "prbs: garbled line $row of the waveforms: [string trim $line]"
        }
        foreach value $values {
            if {![serializer::number $value]} {
                error "prbs: garbled line $row of the waveforms: [string trim $line]"
            }
        }
        if {[lindex $values 0] <= $last} {
            error "prbs: time does not rise at line $row of the waveforms"
        }
        set last [lindex $values 0]
        foreach name $columns value $values {
            dict lappend result $name $value
        }
    }
    if {$row < 3} {
        error "prbs: the waveforms hold fewer than two points"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
# Values of a waveform at rising times, by linear interpolation
proc prbs::sample {times values points} {
    set result {}
    set index 0
    set count [llength $times]
    foreach point $points {
        if {$point < [lindex $times 0] || $point > [lindex $times end]} {
            error "prbs: time $point lies outside the run"
        }
        while {$index < $count - 2 && [lindex $times $index+1] < $point} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$v0 + ($v1 - $v0) * ($point - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# The points of a waveform from start to end, both ends interpolated
proc prbs::window {times values start end} {
    set inner_times  [list $start]
    set inner_values [sample $times $values [list $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend inner_times $time
            lappend inner_values $value
        }
    }
    lappend inner_times $end
    lappend inner_values {*}[sample $times $values [list $end]]
    return [list $inner_times $inner_values]
}

proc prbs::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc prbs::greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Mean of a waveform between its first and last points, by the trapezoid rule
proc prbs::mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# ------------------------------------------------------------------------------
# Sent bits
# ------------------------------------------------------------------------------
# The bit on data at the centre of each UI from first to last, judged against
# the middle of data's two levels
proc prbs::sent {times data ui first last} {
    set high [greatest $data]
    set low  [least $data]
    if {$high - $low <= 0} {
        error "prbs: data never switches"
    }
    set middle [expr {0.5 * ($high + $low)}]
    set centres {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend centres [expr {($index + 1) * $ui}]
    }
    return [lmap level [sample $times $data $centres] {expr {$level > $middle}}]
}

# One whole period of a maximal-length sequence shows each state of the
# register but zero once, read round the period
proc prbs::whole_period {bits} {
    variable period
    variable order
    if {[llength $bits] != $period} {
        error "prbs: the pattern holds [llength $bits] bits, not one period of $period"
    }
    set ring [concat $bits [lrange $bits 0 [expr {$order - 2}]]]
    set seen [dict create]
    for {set index 0} {$index < $period} {incr index} {
        set state [join [lrange $ring $index [expr {$index + $order - 1}]] ""]
        if {[dict exists $seen $state]} {
            error "prbs: the pattern is not one whole PRBS$order period, state $state at bits\
                [dict get $seen $state] and $index"
        }
        dict set seen $state $index
    }
    if {[dict exists $seen [string repeat 0 $order]]} {
        error "prbs: the pattern is not one whole PRBS$order period, it holds $order zeros in a row"
    }
}

# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
# Far-end eye at each phase and latency: samples at (index + (phase + 0.5) /
# phases) UI after the pattern's start, judged against the bit sent latency UIs
# before the bit of that UI. Returns the best eye in V with its latency and
# phase, the first found where two are equal.
proc prbs::eye {samples bits} {
    variable period
    variable phases
    variable latencies
    set best {}
    for {set latency 0} {$latency < $latencies} {incr latency} {
        for {set phase 0} {$phase < $phases} {incr phase} {
            set highs {}
            set lows  {}
            for {set index 0} {$index < $period} {incr index} {
                set value [lindex $samples [expr {$index * $phases + $phase}]]
                if {[lindex $bits [expr {$index + $latencies - 1 - $latency}]]} {
                    lappend highs $value
                } else {
                    lappend lows $value
                }
            }
            set height [expr {[least $highs] - [greatest $lows]}]
            if {$best eq {} || $height > [lindex $best 0]} {
                set best [list $height $latency $phase]
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc prbs::figures {log_text waveform_text} {
    variable period
    variable phases
    variable latencies
    set settings [settings $log_text]
    set lead  [dict get $settings lead_bits]
    set bits  [dict get $settings pattern_bits]
    set ui    [expr {[dict get $settings ui_ns] * 1e-9}]
    if {$bits < $period} {
        error "prbs: the deck ran $bits bits, fewer than one period of $period"
    }
    if {$lead < $latencies - 1} {
        error "prbs: the deck's $lead bits of lead-in are fewer than the [expr {$latencies - 1}] UIs of latency searched"
    }
    set waves [waveforms $waveform_text]
    set times [dict get $waves time]

    # Pattern window
    set start [expr {($lead + 0.5) * $ui}]
    set end   [expr {$start + $period * $ui}]
    if {[lindex $times end] < $end} {
        error [format "prbs: the run ended at %.4g ns, before the pattern's end at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$end * 1e9}]]
    }

    # Sent bits, the latencies' lead bits first
    set sent [sent $times [dict get $waves v(data)] $ui [expr {$lead - $latencies + 1}] [expr {$lead + $period - 1}]]
    whole_period [lrange $sent [expr {$latencies - 1}] end]

    # Common mode at the pins and at the far end
    set pins [lmap p [dict get $waves v(outp)] n [dict get $waves v(outn)] {expr {0.5 * ($p + $n)}}]
    set far  [lmap p [dict get $waves v(farp)] n [dict get $waves v(farn)] {expr {0.5 * ($p + $n)}}]
    set pins [lindex [window $times $pins $start $end] 1]
    set far  [lindex [window $times $far $start $end] 1]
    set result [dict create]
    dict set result vcm_min_v  [least [concat $pins $far]]
    dict set result vcm_max_v  [greatest [concat $pins $far]]
    dict set result vcm_pp_mv  [expr {1000 * ([greatest $pins] - [least $pins])}]

    # Supply current, out of the supply's plus end
    set supply [lmap current [dict get $waves i(vsupply)] {expr {-$current}}]
    dict set result isupply_ma [expr {1000 * [mean {*}[window $times $supply $start $end]]}]

    # Far-end eye
    set points {}
    for {set index 0} {$index < $period} {incr index} {
        for {set phase 0} {$phase < $phases} {incr phase} {
            lappend points [expr {$start + ($index + ($phase + 0.5) / double($phases)) * $ui}]
        }
    }
    set differential [lmap p [dict get $waves v(farp)] n [dict get $waves v(farn)] {expr {$p - $n}}]
    lassign [eye [sample $times $differential $points] $sent] height latency phase
    dict set result eye_height_mv  [expr {1000 * $height}]
    dict set result eye_latency_ui $latency
    dict set result eye_phase      $phase
    if {$height <= 0} {
        error [format "prbs: no eye opening at any of %d phases and %d latencies, the best is %.4g mV\
            at latency %d UI and phase %d" $phases $latencies [expr {1000 * $height}] $latency $phase]
    }
    return $result
}

proc prbs::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------
namespace eval prbs {
    variable limits_path      signoff/lvds_tx.limits.toml
    variable netlist_path     design/lvds_tx.spice
    variable parameters_path  design/lvds_tx.bench.sp
    variable predriver_deck   benches/predriver.sp
    variable predriver_folder build/prbs_hand
    variable testbench        digital/prbs7_tb.v
    variable corner           tt
    variable tedge_ns         0.1

    # The supply tolerance is about a third of the predriver's share of the
    # sum, so that a predriver charge halved or doubled misses as well
    variable eye_tolerance    0.05
    variable supply_tolerance 0.03
}

# Rows of a values.csv as {row where value} triples
proc prbs::values {path} {
    set lines [split [string trim [files::slurp $path prbs]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "prbs: $path does not start with the header of values.csv"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![serializer::number [lindex $fields 2]]} {
            error "prbs: garbled line of $path: $line"
        }
        lappend result [lrange $fields 0 2]
    }
    return $result
}

# Values of a row at a corner, and at parameters given as name value pairs,
# which must all be found in the place and no other
proc prbs::pick {rows path row corner {parameters {}}} {
    set result {}
    foreach entry $rows {
        lassign $entry name where value
        if {$name ne $row} {
            continue
        }
        set words [split $where " "]
        if {[lindex $words 0] ne $corner} {
            continue
        }
        set place {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key number] || ![serializer::number $number]} {
                set place {}
                break
            }
            dict set place $key $number
        }
        if {[llength $words] > 1 && $place eq {}} {
            continue
        }
        if {[dict size $place] != [dict size $parameters]} {
            continue
        }
        set same 1
        dict for {key number} $parameters {
            if {![dict exists $place $key] || abs([dict get $place $key] - $number) > 1e-9 * abs($number)} {
                set same 0
            }
        }
        if {$same} {
            lappend result $value
        }
    }
    if {$result eq {}} {
        set place [list $corner]
        dict for {key number} $parameters {
            lappend place $key=$number
        }
        error "prbs: $path holds no $row at [join $place " "]"
    }
    return $result
}

proc prbs::only {values path row} {
    if {[llength $values] != 1} {
        error "prbs: $path holds [llength $values] values of $row at one place, not one"
    }
    return [lindex $values 0]
}

proc prbs::mean_of {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc prbs::parallel {a b} {
    return [expr {double($a) * $b / ($a + $b)}]
}

# Changes of a periodic bit string, read round the period
proc prbs::transitions {bits} {
    set count 0
    set before [lindex $bits end]
    foreach bit $bits {
        if {$bit != $before} {
            incr count
        }
        set before $bit
    }
    return $count
}

# A row of the limits by its name
proc prbs::spec_row {limits path name} {
    foreach row [dict get $limits rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "prbs: $path has no row $name"
}

# A corner of the limits by its name
proc prbs::spec_corner {limits path name} {
    foreach entry [dict get $limits corners] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "prbs: $path has no corner $name"
}

# The checked corner and the UI of the switching rows, which must hold the
# checked edge
proc prbs::conditions {} {
    variable root
    variable limits_path
    variable corner
    variable tedge_ns
    set limits [spec::limits [file join $root $limits_path]]
    set found [spec_corner $limits $limits_path $corner]
    set at [dict get [spec_row $limits $limits_path isupply_switching] at]
    if {![dict exists $at ui_ns] || ![dict exists $at tedge_ns]
            || [llength [dict get $at ui_ns]] != 1 || $tedge_ns ni [dict get $at tedge_ns]} {
        error "prbs: the row isupply_switching of $limits_path is not at one ui_ns and at tedge_ns $tedge_ns"
    }
    return [list $found [dict get $at ui_ns]]
}

# ------------------------------------------------------------------------------
# Predriver current
# ------------------------------------------------------------------------------
# The netlist with the predriver's devices on their own 0 V source vpre from
# vdd inside the block
proc prbs::predriver_netlist {text} {
    set lines {}
    set moved 0
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^XMpre\S*\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set terminals [lmap terminal [lrange $fields 1 4] {expr {$terminal eq "vdd" ? "vpre" : $terminal}}]
            if {$terminals ne [lrange $fields 1 4]} {
                set line [join [concat [lindex $fields 0] $terminals [lrange $fields 5 end]] " "]
                incr moved
            }
        }
        if {[string trim $line] eq ".ends lvds_tx"} {
            lappend lines "vpre vdd vpre 0"
            incr ended
        }
        lappend lines $line
    }
    if {$moved == 0} {
        error "prbs: the netlist has no predriver device on vdd"
    }
    if {$ended != 1} {
        error "prbs: the netlist does not end lvds_tx once"
    }
    return [join $lines \n]
}

# Mean current of the predriver's supply at one edge a UI, in mA, from the
# schematic netlist at the checked corner, edge and UI
proc prbs::predriver_ma {folder} {
    variable root
    variable netlist_path
    variable parameters_path
    variable predriver_deck
    variable tedge_ns
    lassign [conditions] corner ui_ns
    file delete -force $folder
    file mkdir $folder

    set models [kit::models]
    files::spit [file join $folder predriver_netlist.spice] \
        [predriver_netlist [files::slurp [file join $root $netlist_path] prbs]]
    files::spit [file join $folder predriver_run.sp] [join [list \
        "* predriver  lvds_tx with its predriver on its own supply" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".param ui_ns=$ui_ns" \
        ".param tedge_ns=$tedge_ns" \
        ".include [file join $root $parameters_path]" \
        ".include predriver_netlist.spice" \
        ".include [file join $root $predriver_deck]" \
        ".end"] \n]\n
    kit::spiceinit $folder

    set failure [kit::ngspice $folder predriver_run.sp predriver_run.log]
    if {$failure ne ""} {
        error "prbs: ngspice failed on the predriver run ($failure), see [file join $folder predriver_run.log]"
    }
    return [predriver_figure [files::slurp [file join $folder predriver_run.log] prbs]]
}

proc prbs::predriver_figure {output} {
    set found [regexp -all -inline -line {^predriver_ma = (\S+)\s*$} $output]
    if {[llength $found] != 2 || ![serializer::number [lindex $found 1]] || [lindex $found 1] <= 0} {
        error "prbs: the predriver run printed no single positive predriver_ma"
    }
    return [lindex $found 1]
}

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
# The three hand figures against the whole run and the run with 50 ohm at the
# far end, given the predriver's current at one edge a UI, as {name simulated
# hand unit tolerance} rows
proc prbs::hand {run_path far_path predriver_ma} {
    variable root
    variable testbench
    variable corner
    variable tedge_ns
    variable eye_tolerance
    variable supply_tolerance

    set run [values $run_path]
    set far [values $far_path]
    set ui_ns [lindex [conditions] 1]
    set at [list tedge_ns $tedge_ns ui_ns $ui_ns]

    # Far-end swing
    set vod   [pick $run $run_path vod $corner]
    set zdiff [mean_of [pick $run $run_path zdiff $corner]]
    set eye   [only [pick $run $run_path eye_height $corner $at] $run_path eye_height]
    set swing [expr {2 * [mean_of $vod] * [parallel 50 $zdiff] / [parallel 100 $zdiff]}]

    # 50 ohm at the far end
    set eye_50 [only [pick $far $far_path eye_height $corner [concat [list far_ohm 50] $at]] $far_path eye_height]
    set ratio  [expr {[parallel 50 [parallel 100 $zdiff]] / [parallel 100 [parallel 100 $zdiff]]}]

    # Supply current, the predriver's scaled from one edge a UI to the pattern's
    set dc       [mean_of [pick $run $run_path isupply $corner]]
    set switched [only [pick $run $run_path isupply_switching $corner $at] $run_path isupply_switching]
    set bits     [split [serializer::reference [file join $root $testbench]] ""]
    set pattern  [expr {$predriver_ma * [transitions $bits] / double([llength $bits])}]

    return [list \
        [list eye_100  $eye      $swing                  mV $eye_tolerance] \
        [list eye_50   $eye_50   [expr {$ratio * $eye}]  mV $eye_tolerance] \
        [list isupply  $switched [expr {$dc + $pattern}] mA $supply_tolerance]]
}

# Prints each comparison and returns the count of misses
proc prbs::judge {rows} {
    set misses 0
    puts [format "%-10s %12s %12s %9s %7s" check simulated hand error limit]
    foreach entry $rows {
        lassign $entry name simulated hand unit tolerance
        set error [expr {($simulated - $hand) / $hand}]
        set verdict PASS
        if {abs($error) > $tolerance} {
            set verdict FAIL
            incr misses
        }
        puts [format "%-10s %9.4g %-2s %9.4g %-2s %+8.2f%% %6.0f%%  %s" $name $simulated $unit $hand $unit \
            [expr {100 * $error}] [expr {100 * $tolerance}] $verdict]
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Start and step of the whole run
# ------------------------------------------------------------------------------
namespace eval prbs {
    variable fallbacks    {{Note: Transient op started} {Warning: source stepping failed}}
    variable finished     {No. of Data Rows}
    variable ring_rows    {ring_vcm_low min ring_vcm_high max}

    # Largest error of vcm_min and vcm_max in V at the bench's step and trtol
    # against trtol 1 at 5 ps, over ss_cold_high and ff_cold at both edges
    variable resolution   {ring_vcm_low 0.00532 ring_vcm_high 0.00441}
    variable margin_share 4
}

# Each point's folder under the bench's folder must hold a log of a finished
# transient that started from an operating point. Returns 1 when every one
# does.
proc prbs::check_start {folder} {
    variable fallbacks
    variable finished
    set points [lsort [glob -nocomplain -types d -directory $folder *]]
    if {$points eq {}} {
        error "prbs: $folder holds no run of the bench"
    }
    set failures 0
    foreach point $points {
        set name [file tail $point]
        set text [files::slurp [file join $point run.log] prbs]
        set found {}
        foreach line $fallbacks {
            if {[string first $line $text] >= 0} {
                lappend found "\"$line\""
            }
        }
        if {[string first $finished $text] < 0} {
            lappend found "no finished transient"
        }
        if {$found ne {}} {
            puts "start  $name  [join $found ", "]"
            incr failures
        }
    }
    puts "summary  [expr {[llength $points] - $failures}] of [llength $points] runs start from an operating point"
    return [expr {$failures == 0}]
}

# Every reading of the ring rows in a values.csv, at each corner of the limits
# and each combination of the row's at, must stand further from its limit
# than margin_share times the bench's resolution. This judges the step, not
# the row. Returns 1 when every reading does.
proc prbs::check_step {values_path limits_path} {
    variable ring_rows
    variable resolution
    variable margin_share
    set rows   [values $values_path]
    set limits [spec::limits $limits_path]
    set checked 0
    set failures 0
    foreach {row bound} $ring_rows {
        set entry [spec_row $limits $limits_path $row]
        if {![dict exists $entry $bound]} {
            error "prbs: $limits_path holds no $bound of $row"
        }
        set limit [dict get $entry $bound]
        set points [llength [dict get $limits corners]]
        dict for {name values} [dict get $entry at] {
            set points [expr {$points * [llength $values]}]
        }
        set places [dict create]
        foreach reading $rows {
            lassign $reading name where value
            if {$name ne $row} {
                continue
            }
            if {[dict exists $places $where]} {
                error "prbs: $values_path holds two readings of $row at $where"
            }
            dict set places $where $value
            incr checked
            set margin [expr {$bound eq "min" ? $value - $limit : $limit - $value}]
            set least  [expr {$margin_share * [dict get $resolution $row]}]
            if {$margin < $least} {
                puts [format "step  %s at %s  margin %.1f mV under %g times the resolution, %.1f mV" \
                    $row $where [expr {1000 * $margin}] $margin_share [expr {1000 * $least}]]
                incr failures
            }
        }
        if {[dict size $places] != $points} {
            error "prbs: $values_path holds [dict size $places] readings of $row, not one at each of $points points"
        }
    }
    puts "summary  [expr {$checked - $failures}] of $checked ring readings stand over $margin_share times the step's resolution"
    return [expr {$failures == 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# As the bench's post script, figures takes the run's folder from SIGNOFF_DIR
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command [lindex $::argv 0]
    if {[catch {
        switch -- $command {
            figures {
                if {[llength $::argv] > 1} {
                    set folder [lindex $::argv 1]
                } elseif {[info exists ::env(SIGNOFF_DIR)]} {
                    set folder $::env(SIGNOFF_DIR)
                } else {
                    error "prbs: no folder given and SIGNOFF_DIR is not set"
                }
                set figures [prbs::figures \
                    [files::slurp [file join $folder $prbs::log] prbs] \
                    [files::slurp [file join $folder $prbs::waveforms] prbs]]
            }
            hand {
                if {[llength $::argv] != 3} {
                    error "prbs: hand needs the whole run's values.csv and the 50 ohm run's"
                }
                set predriver [prbs::predriver_ma [file join $prbs::root $prbs::predriver_folder]]
                puts [format "predriver at one edge a UI: %.4g mA" $predriver]
                set rows [prbs::hand [lindex $::argv 1] [lindex $::argv 2] $predriver]
            }
            start {
                if {[llength $::argv] != 2} {
                    error "prbs: start needs the folder of the bench's runs"
                }
                set passed [prbs::check_start [lindex $::argv 1]]
            }
            step {
                if {[llength $::argv] != 2} {
                    error "prbs: step needs the whole run's values.csv"
                }
                set passed [prbs::check_step [lindex $::argv 1] [file join $prbs::root $prbs::limits_path]]
            }
            default {
                error "prbs: usage: prbs.tcl figures ?FOLDER? | hand RUN_VALUES FAR_VALUES | start FOLDER | step VALUES"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    if {$command eq "figures"} {
        prbs::print $figures
    } elseif {$command in {start step}} {
        exit [expr {!$passed}]
    } elseif {[prbs::judge $rows] > 0} {
        exit 1
    }
}
