# ==============================================================================
# alavex.tcl    Command line of the sizing engine
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] cmfb.tcl]
source [file join [file dirname [file normalize [info script]]] parameters.tcl]

namespace eval alavex {

    # command  procedure
    variable commands {
        check    report_check
        size     report_size
        proof    report_proof
    }

    # Where the size command reads its tables and writes its sizes, from the
    # project root
    variable tables_folder  build/tables
    variable sizes_file     design/lvds_tx.sizes.tcl
    variable proof_folder   build/sizes

    # Targets and the figures of the rows that they touch
    # target      unit  figures
    variable targets {
        {vod_mv       mV    {dc.vod_mv}}
        {vref_v       V     {dc.vcm_v prbs.vcm_min_v prbs.vcm_max_v}}
        {supply_ma    mA    {dc.isupply_ma prbs.isupply_ma}}
    }

    # Sums such as 1.2 - 0.2 land a few ulps off the limit that they meet, so
    # a slack down to this much below zero still counts as met.
    variable rounding 1e-9
}

# ------------------------------------------------------------------------------
# One target against one row
# ------------------------------------------------------------------------------
proc alavex::shown {value} {
    variable rounding
    if {abs($value) < $rounding} {
        return 0
    }
    return [format %.6g $value]
}

# Returns the slack after the margin and a message for each side missed
proc alavex::against {row target value unit margin} {
    variable rounding
    set name [dict get $row name]
    set sides {}
    set failures {}

    if {[dict exists $row min]} {
        set min [dict get $row min]
        set slack [expr {$value - $margin - $min}]
        lappend sides $slack
        if {$value < $min - $rounding} {
            lappend failures "check: $target [shown $value] $unit is below the min $min $unit of row $name"
        } elseif {$slack < -$rounding} {
            lappend failures "check: $target [shown $value] $unit minus its margin of $margin $unit is below the min $min $unit of row $name"
        }
    }

    if {[dict exists $row max]} {
        set max [dict get $row max]
        set slack [expr {$max - $value - $margin}]
        lappend sides $slack
        if {$value > $max + $rounding} {
            lappend failures "check: $target [shown $value] $unit is above the max $max $unit of row $name"
        } elseif {$slack < -$rounding} {
            lappend failures "check: $target [shown $value] $unit plus its margin of $margin $unit is above the max $max $unit of row $name"
        }
    }

    return [list [tcl::mathfunc::min {*}$sides] $failures]
}

# What a row that no target touches asks of the sizes
proc alavex::required {row margin} {
    set unit [dict get $row unit]
    set sides {}
    if {[dict exists $row min]} {
        set min [dict get $row min]
        lappend sides "at least [shown [expr {$min + $margin}]] $unit (min $min plus margin $margin)"
    }
    if {[dict exists $row max]} {
        set max [dict get $row max]
        lappend sides "at most [shown [expr {$max - $margin}]] $unit (max $max minus margin $margin)"
    }
    return "[dict get $row figure] [join $sides { and }]"
}

# ------------------------------------------------------------------------------
# Check of the targets against the limits
# ------------------------------------------------------------------------------
# Returns the report lines and the failures, each failure naming its row
proc alavex::check {path} {
    variable targets

    set design [spec::design $path]
    set given [dict get $design targets]
    set margins [dict get $given margin]
    set rows [dict get $design limits rows]
    set limits_path [dict get $given limits]

    # The supply estimate is the loop current through the load plus the
    # reference current.
    set values [dict create \
        vod_mv    [dict get $given vod_mv] \
        vref_v    [dict get $given vref_v] \
        supply_ma [expr {double([dict get $given vod_mv]) / [dict get $given load_ohm] + [dict get $given ibias_ua] / 1000.0}]]

    set lines {}
    set failures {}
    set touched {}
    foreach target $targets {
        lassign $target name unit figures
        set value [dict get $values $name]
        set tightest ""
        foreach row $rows {
            if {[dict get $row stretch] || [dict get $row figure] ni $figures} {
                continue
            }
            set row_name [dict get $row name]
            if {[dict get $row unit] ne $unit} {
                error "check: row $row_name of $limits_path is in [dict get $row unit], the target $name in $unit"
            }
            lappend touched $row_name
            lassign [against $row $name $value $unit [dict get $margins $row_name]] slack missed
            lappend failures {*}$missed
            if {$tightest eq "" || $slack < $least} {
                set tightest $row_name
                set least $slack
            }
        }
        if {$tightest eq ""} {
            error "check: no row of $limits_path holds [join $figures { or }] for the target $name"
        }
        lappend lines [format "%-20s %-10s tightest row %-18s slack %s %s" \
            $name "[shown $value] $unit" $tightest [shown $least] $unit]
    }

    foreach row $rows {
        set name [dict get $row name]
        if {$name in $touched} {
            continue
        }
        if {[dict get $row stretch]} {
            lappend lines [format "%-20s stretch row, held to no margin" $name]
        } else {
            lappend lines [format "%-20s requires %s" $name [required $row [dict get $margins $name]]]
        }
    }

    return [dict create lines $lines failures $failures]
}

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
proc alavex::report_check {path} {
    set result [check $path]
    puts [join [dict get $result lines] \n]
    foreach failure [dict get $result failures] {
        puts stderr $failure
    }
    return [expr {[llength [dict get $result failures]] > 0}]
}

# A path as the generated files name it, from the project root where it
# lies inside it
proc alavex::relative {path root} {
    set full [file normalize $path]
    if {[string first "$root/" $full] == 0} {
        return [string range $full [string length "$root/"] end]
    }
    return $path
}

# The targets must pass their check before any size is computed
proc alavex::report_size {path {output ""}} {
    variable tables_folder
    variable sizes_file
    if {[report_check $path]} {
        return 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {$output eq ""} {
        set output [file join $root $sizes_file]
    }
    set design [spec::design $path]
    set result [cmfb::size [engine::size $design [file join $root $tables_folder]]]
    puts [join [dict get $result notes] \n]

    set generator "alavex/alavex.tcl size [relative $path $root]"
    files::spit $output [engine::text [dict get $result sizes] $generator]
    puts "wrote $output"
    puts "wrote [parameters::write [dict get $design targets] $output $generator]"
    return 0
}

# Predictions and proof decks of the committed sizes, for make proof
proc alavex::report_proof {path {folder ""}} {
    variable tables_folder
    variable sizes_file
    variable proof_folder
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {$folder eq ""} {
        set folder [file join $root $proof_folder]
    }
    set relative [relative $path $root]
    set points [predict::write [spec::design $path] [file join $root $tables_folder] \
        [file join $root $sizes_file] $folder "alavex/alavex.tcl proof $relative"]
    puts "wrote [llength $points] predictions and [llength [predict::triples $points]] decks to $folder"
    return 0
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv command path output
    if {[llength $::argv] ni {2 3} || ![dict exists $alavex::commands $command]
        || ($command eq "check" && [llength $::argv] != 2)} {
        puts stderr "usage: tclsh alavex/alavex.tcl check TARGETS | size TARGETS \[SIZES\] | proof TARGETS \[FOLDER\]"
        exit 1
    }
    if {[catch {alavex::[dict get $alavex::commands $command] $path {*}[lrange $::argv 2 end]} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
