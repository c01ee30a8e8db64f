# ==============================================================================
# model_check.tcl    Behavioural model of lvds_tx against the extracted block
# ==============================================================================

set model_check_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_check_root models params.tcl]

namespace eval model_check {
    variable root $model_check_root

    # --------------------------------------------------------------------------
    # Runs
    # --------------------------------------------------------------------------
    variable limits_path  signoff/lvds_tx.limits.toml
    variable config       signoff/lvds_tx.toml
    variable model_config signoff/lvds_tx.model.toml
    variable corners      {tt ss_cold_high ff_hot}
    variable benches      {dc zdiff zcm prbs}

    # --------------------------------------------------------------------------
    # Tolerances
    # --------------------------------------------------------------------------
    # Each row of the four benches, as a fraction of the extracted figure. The
    # ring rows are common-mode voltages and take Vcm's tolerance.
    variable tolerances {
        vod                0.02
        vcm                0.02
        ring_vcm_low       0.02
        ring_vcm_high      0.02
        zdiff              0.20
        zcm                0.20
        eye_height         0.10
        isupply            0.05
        isupply_switching  0.05
    }

    # Figures that the dynamics set, on both netlists at tt. The far-end
    # delay is the eye's centre from the start of its bit, so that a doubled
    # predriver delay misses as well as a doubled edge.
    variable fast_corner    tt
    variable fast_place     {tedge_ns 0.1 ui_ns 0.2}
    variable fast_tolerance 0.20
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------
# signoff sim exits 1 when a figure misses its row, which the model may do
# in a planted test, so a run is judged by its last line and by the words
# that signoff prints for a run that gave no figure.
proc model_check::sim_failed {text} {
    set last [lindex [split [string trim $text] \n] end]
    return [expr {![string match "Not a sign-off.*" $last]
        || [regexp {not measured|gave no value|exited with|runs failed|SIGNOFF ERROR|Traceback} $text]}]
}

proc model_check::signoff_sim {arguments log} {
    variable root
    set log [file normalize $log]
    set here [pwd]
    cd $root
    catch {exec signoff sim {*}$arguments >$log 2>@1}
    cd $here
    if {[sim_failed [files::slurp $log model_check]]} {
        error "model_check: signoff sim [lrange $arguments 0 1] failed, see $log"
    }
}

proc model_check::at_arguments {place} {
    set result {}
    dict for {name value} $place {
        lappend result --at $name=$value
    }
    return $result
}

# The model in the benches at each corner, and in the prbs bench at the fast
# point
proc model_check::run_model {netlist folder {corners {}} {benches {}}} {
    variable model_config
    variable fast_corner
    if {$corners eq {}} {
        set corners $model_check::corners
    }
    if {$benches eq {}} {
        set benches $model_check::benches
    }
    set netlist [file normalize $netlist]
    file mkdir [file join $folder model]
    foreach corner $corners {
        signoff_sim [list $model_config {*}$benches --corner $corner --samples 0 --schematic \
            -D netlist=$netlist --out [file normalize [file join $folder model $corner]]] \
            [file join $folder model $corner.out]
    }
    if {"prbs" in $benches && $fast_corner in $corners} {
        fast_run $model_config [list --schematic -D netlist=$netlist] [file join $folder model]
    }
}

# The prbs bench at the fast point, on the extracted block or on a netlist
# given with its options
proc model_check::fast_run {config options folder} {
    variable fast_corner
    variable fast_place
    signoff_sim [list $config prbs --corner $fast_corner --samples 0 {*}$options {*}[at_arguments $fast_place] \
        --out [file normalize [file join $folder fast]]] [file join $folder fast.out]
}

# The extracted block in the prbs bench at the fast point and in the zcm
# bench at tt
proc model_check::run_extracted {folder} {
    variable config
    variable fast_corner
    file mkdir [file join $folder extracted]
    fast_run $config {} [file join $folder extracted]
    signoff_sim [list $config zcm --corner $fast_corner --samples 0 \
        --out [file normalize [file join $folder extracted zcm]]] [file join $folder extracted zcm.out]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Rows of the limits that the benches print, without Monte Carlo rows, each
# with its tolerance
proc model_check::compared_rows {benches} {
    variable root
    variable limits_path
    variable tolerances
    set limits [spec::limits [file join $root $limits_path]]
    set result {}
    foreach row [dict get $limits rows] {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches || [dict get $row samples] > 0} {
            continue
        }
        set name [dict get $row name]
        if {![dict exists $tolerances $name]} {
            error "model_check: row $name of bench $bench has no tolerance"
        }
        dict set result $name [dict get $tolerances $name]
    }
    return $result
}

# Values of a row at every place of a corner
proc model_check::at_corner {rows row corner} {
    set result [dict create]
    foreach entry $rows {
        lassign $entry name where value
        if {$name eq $row && [lindex [split $where " "] 0] eq $corner && ![string match "* sample *" $where]} {
            dict lappend result $where $value
        }
    }
    return $result
}

# The far-end eye and the delay of its centre from the start of its bit, in
# ns, from a prbs run at the fast point
proc model_check::fast_figures {folder} {
    variable fast_corner
    variable fast_place
    set values_path [file join $folder spec values.csv]
    set rows [prbs::values $values_path]
    set eye [prbs::only [prbs::pick $rows $values_path eye_height $fast_corner $fast_place] $values_path eye_height]
    set log [file join $folder spec prbs [params::run_name $fast_corner $fast_place] post.log]
    set latency [params::printed $log eye_latency_ui model_check]
    set phase [params::printed $log eye_phase model_check]
    if {[llength $latency] != 1 || [llength $phase] != 1} {
        error "model_check: $log prints the eye's latency or phase more than once"
    }
    set delay [expr {([lindex $latency 0] + ([lindex $phase 0] + 0.5) / double($prbs::phases)) \
        * [dict get $fast_place ui_ns]}]
    return [dict create eye $eye delay $delay]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
# One compared figure as a line of the table, and whether it is within its
# tolerance
proc model_check::judge {figure where extracted model tolerance} {
    if {$extracted == 0} {
        error "model_check: $figure at $where is zero on the extracted block, so no relative error is found"
    }
    set error [expr {($model - $extracted) / abs($extracted)}]
    set within [expr {abs($error) <= $tolerance}]
    set line [format "%-20s %-34s %12.6g %12.6g %8.2f%% %6.0f%%  %s" $figure $where $extracted $model \
        [expr {100 * $error}] [expr {100 * $tolerance}] [expr {$within ? "ok" : "MISS"}]]
    return [list $within $line]
}

# The values of one figure at one place, both data states among them, held
# least to least and greatest to greatest. signoff writes a value once where
# both states print the same, so the counts may differ.
proc model_check::judge_place {figure where extracted model tolerance} {
    set pairs [list least [tcl::mathfunc::min {*}$extracted] [tcl::mathfunc::min {*}$model] \
        greatest [tcl::mathfunc::max {*}$extracted] [tcl::mathfunc::max {*}$model]]
    if {[lindex $pairs 1] == [lindex $pairs 4] && [lindex $pairs 2] == [lindex $pairs 5]} {
        set pairs [lrange $pairs 0 2]
    }
    set lines {}
    set misses 0
    foreach {end extracted_value model_value} $pairs {
        set label [expr {[llength $pairs] == 3 ? $where : "$where, $end"}]
        lassign [judge $figure $label $extracted_value $model_value $tolerance] within line
        lappend lines $line
        incr misses [expr {!$within}]
    }
    return [list $lines $misses]
}

# Every row of the benches at every corner and place of the extracted run,
# and the dynamic figures when asked. Returns the table's lines and the count
# of misses.
proc model_check::compare {extracted_values folder {corners {}} {benches {}} {dynamic 1}} {
    variable fast_corner
    variable fast_tolerance
    if {$corners eq {}} {
        set corners $model_check::corners
    }
    if {$benches eq {}} {
        set benches $model_check::benches
    }
    set extracted_rows [prbs::values $extracted_values]
    set rows [compared_rows $benches]
    set lines [list [format "%-20s %-34s %12s %12s %9s %7s" figure where extracted model error tolerance]]
    set misses 0

    foreach corner $corners {
        set model_values [file join $folder model $corner spec values.csv]
        set model_rows [prbs::values $model_values]
        dict for {row tolerance} $rows {
            set extracted [at_corner $extracted_rows $row $corner]
            set model [at_corner $model_rows $row $corner]
            if {[dict size $extracted] == 0} {
                error "model_check: $extracted_values holds no $row at $corner"
            }
            dict for {where values} $extracted {
                if {![dict exists $model $where]} {
                    error "model_check: $model_values holds no $row at $where"
                }
                lassign [judge_place $row $where $values [dict get $model $where] $tolerance] place_lines place_misses
                lappend lines {*}$place_lines
                incr misses $place_misses
            }
        }
    }

    if {$dynamic} {
        set model_fast [fast_figures [file join $folder model fast]]
        set extracted_fast [fast_figures [file join $folder extracted fast]]
        foreach {name figure} {eye_height_5g_mv eye far_delay_5g_ns delay} {
            lassign [judge $name $fast_corner [dict get $extracted_fast $figure] [dict get $model_fast $figure] \
                $fast_tolerance] within line
            lappend lines $line
            incr misses [expr {!$within}]
        }
        set extracted_zcm [params::printed [file join $folder extracted zcm spec zcm $fast_corner run.log] \
            zcm_1m_ohm model_check]
        set model_zcm [params::printed [file join $folder model $fast_corner spec zcm $fast_corner run.log] \
            zcm_1m_ohm model_check]
        lassign [judge_place zcm_1m_ohm $fast_corner $extracted_zcm $model_zcm $fast_tolerance] place_lines place_misses
        lappend lines {*}$place_lines
        incr misses $place_misses
    }
    return [list $lines $misses]
}

proc model_check::report {lines misses} {
    foreach line $lines {
        puts "model_check: $line"
    }
    set count [expr {[llength $lines] - 1}]
    puts "model_check: [expr {$count - $misses}] of $count figures within tolerance, $misses missed"
    return [expr {$misses == 0}]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "check" || [llength $argv] != 4} {
        puts stderr "usage: tclsh checks/model_check.tcl check MODEL_NETLIST EXTRACTED_VALUES FOLDER"
        exit 2
    }
    lassign $argv - netlist extracted_values folder
    if {[catch {
        file delete -force $folder
        file mkdir $folder
        model_check::run_model $netlist $folder
        model_check::run_extracted $folder
        lassign [model_check::compare $extracted_values $folder] lines misses
        set status [expr {![model_check::report $lines $misses]}]
    } message]} {
        puts stderr $message
        set status 1
    }
    exit $status
}
