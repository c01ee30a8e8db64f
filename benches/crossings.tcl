# ==============================================================================
# crossings.tcl    Shortest benches at corners the limits do not list
# ==============================================================================

set crossings_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $crossings_root benches loop.tcl]
source [file join $crossings_root alavex spec.tcl]

namespace eval crossings {
    variable root   $crossings_root
    variable script [file normalize [info script]]

    # --------------------------------------------------------------------------
    # Inputs and runs
    # --------------------------------------------------------------------------
    variable netlist     build/extracted/lvds_tx.spice
    variable sizes       design/lvds_tx.sizes.tcl
    variable limits      signoff/lvds_tx.limits.toml
    variable folder      build/crossings
    variable jobs        4
    variable lines       {0 1}

    # --------------------------------------------------------------------------
    # Corners
    # --------------------------------------------------------------------------
    variable table {
        name                        process  vdd  temp  res  cap
        ss_cold_nominal             ss       3.3  -40   typ  typ
        sf_cold_high                sf       3.6  -40   typ  typ
        ss_room_high                ss       3.6   27   typ  typ
        ff_hot_low_passive_slow     ff       3.0  125   wcs  wcs
        fs_hot_low_passive_fast     fs       3.0  125   bcs  bcs
        ff_room_low                 ff       3.0   27   typ  typ
        ss_cold_high_passive_fast   ss       3.6  -40   bcs  bcs
        ss_hot_passive_fast         ss       3.0  125   bcs  bcs
        ff_cold_passive_slow        ff       3.6  -40   wcs  wcs
        tt_passive_fast             tt       3.3   27   bcs  bcs
        tt_passive_slow             tt       3.3   27   wcs  wcs
        sf_cold_passive_fast        sf       3.0  -40   bcs  bcs
    }
    variable columns {name process vdd temp res cap}

    # --------------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------------
    # Each figure has its bench, the count of values a corner gives (data
    # states, times lines for the loop) and its limits row, {} for none.
    variable figures {
        vod_mv      {dc     2  vod}
        vcm_v       {dc     2  vcm}
        isupply_ma  {dc     2  isupply}
        zdiff_ohm   {zdiff  2  zdiff}
        gain_db     {loop   4  loop_gain}
        ugf_mhz     {loop   4  {}}
        pm_deg      {loop   4  phase_margin}
    }

    # Lines of the bench decks that the header, the netlist and the bench
    # parameters replace
    variable replaced {
        {^\s*\.lib\s}             3
        {^\s*\.include\s}         2
        {^\s*\.param\s+vdd\s*=}   1
    }
    variable failure {(?i)^\s*error\M|^\s*meas\M.*\mfailed|\mop failed|\maborted|no convergence}
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
proc crossings::corners {} {
    variable table
    variable columns
    set width [llength $columns]
    if {[lrange $table 0 [expr {$width - 1}]] ne $columns || [llength $table] % $width != 0} {
        error "crossings: the corner table does not have the columns $columns"
    }
    set corners {}
    foreach $columns [lrange $table $width end] {
        set corner {}
        foreach column $columns {
            dict set corner $column [set $column]
        }
        lappend corners $corner
    }
    return $corners
}

proc crossings::same {one other} {
    foreach key {process res cap} {
        if {[dict get $one $key] ne [dict get $other $key]} {
            return 0
        }
    }
    foreach key {vdd temp} {
        if {[dict get $one $key] != [dict get $other $key]} {
            return 0
        }
    }
    return 1
}

# Pairs of a crossing corner and a limits corner with equal conditions
proc crossings::overlaps {corners others} {
    set pairs {}
    foreach corner $corners {
        foreach other $others {
            if {[same $corner $other]} {
                lappend pairs "[dict get $corner name] = [dict get $other name]"
            }
        }
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
# The binding row of each figure, or {} for a figure without one
proc crossings::rows {path} {
    variable figures
    set found [dict create]
    foreach row [dict get [spec::limits $path] rows] {
        if {![dict get $row stretch] && [dict get $row samples] == 0} {
            dict set found [dict get $row name] $row
        }
    }
    set rows [dict create]
    dict for {figure about} $figures {
        lassign $about bench count name
        if {$name eq ""} {
            dict set rows $figure {}
            continue
        }
        if {![dict exists $found $name]} {
            error "crossings: $path has no binding row $name"
        }
        set row [dict get $found $name]
        if {[dict get $row figure] ne "$bench.$figure"} {
            error "crossings: row $name of $path judges [dict get $row figure], not $bench.$figure"
        }
        dict set rows $figure $row
    }
    return $rows
}

proc crossings::limit_text {row} {
    if {$row eq {}} {
        return none
    }
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max] $unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min] $unit"
    }
    return "at most [dict get $row max] $unit"
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
# Distance to the nearer bound, negative past it. A figure without a limit is
# ranked by its value, so that its lowest value is its worst.
proc crossings::margin {row value} {
    if {$row eq {}} {
        return $value
    }
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

proc crossings::worst {row values} {
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {[margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    return $worst
}

proc crossings::verdict {row value} {
    if {$row eq {}} {
        return -
    }
    return [expr {[margin $row $value] >= 0 ? "pass" : "FAIL"}]
}

# One record per corner and figure: corner, figure, worst value and verdict.
# A figure with fewer or more values than its bench gives is missing and fails.
proc crossings::judge {rows results} {
    variable figures
    set records {}
    dict for {corner values} $results {
        dict for {figure about} $figures {
            set count [lindex $about 1]
            set row [dict get $rows $figure]
            if {![dict exists $values $figure] || [llength [dict get $values $figure]] != $count} {
                lappend records [list $corner $figure missing FAIL]
                continue
            }
            set worst [worst $row [dict get $values $figure]]
            lappend records [list $corner $figure $worst [verdict $row $worst]]
        }
    }
    return $records
}

# The record of each figure at its worst corner, a missing figure first
proc crossings::worst_corners {rows records} {
    set picks [dict create]
    foreach record $records {
        lassign $record corner figure worst
        if {![dict exists $picks $figure]} {
            dict set picks $figure $record
            continue
        }
        set held [lindex [dict get $picks $figure] 2]
        if {$held eq "missing"} {
            continue
        }
        set row [dict get $rows $figure]
        if {$worst eq "missing" || [margin $row $worst] < [margin $row $held]} {
            dict set picks $figure $record
        }
    }
    return [dict values $picks]
}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
# Values printed as "name = number" for the names asked, in the order printed.
# A line that starts with such a name in any other form fails, as does a line
# in which ngspice reports an error.
proc crossings::values {text names} {
    variable failure
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp $failure $line]} {
            error "crossings: ngspice reported: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*\w+\s*=\s*(\S+)\s*$} $line -> number] || ![string is double -strict $number]} {
            error "crossings: unparsed line: [string trim $line]"
        }
        dict lappend values $name $number
    }
    return $values
}

# ------------------------------------------------------------------------------
# Runs of one corner
# ------------------------------------------------------------------------------
# The bench deck with its kit lines, netlist, parameters and vdd replaced by
# the header and the extracted netlist, as signoff gives them, and the
# parameters beside the sizes
proc crossings::deck {bench header netlist sizes_path} {
    variable replaced
    set lines [split [string trimright [files::slurp $bench crossings]] \n]
    set kept {}
    set counts [dict create]
    foreach line [lrange $lines 1 end] {
        set dropped 0
        foreach {pattern count} $replaced {
            if {[regexp -nocase $pattern $line]} {
                dict incr counts $pattern
                set dropped 1
            }
        }
        if {!$dropped} {
            lappend kept $line
        }
    }
    foreach {pattern count} $replaced {
        set seen [expr {[dict exists $counts $pattern] ? [dict get $counts $pattern] : 0}]
        if {$seen != $count} {
            error "crossings: $bench holds $seen lines matching $pattern, not $count"
        }
    }
    return [join [list [lindex $lines 0] ".include [file normalize $header]" \
                      ".include [file normalize $netlist]" \
                      ".include [file normalize [parameters::path $sizes_path]]" {*}$kept] \n]\n
}

proc crossings::header {corner folder line} {
    return [loop::header [file join $folder header.spice] [dict create \
        mos [dict get $corner process] res [dict get $corner res] cap [dict get $corner cap] \
        temp [dict get $corner temp] vdd [dict get $corner vdd] line $line]]
}

proc crossings::bench {name corner folder names} {
    variable root
    variable netlist
    variable sizes
    file delete -force $folder
    file mkdir $folder
    set header [header $corner $folder 0]
    files::spit [file join $folder run.sp] \
        [deck [file join $root benches $name.sp] $header [file join $root $netlist] [file join $root $sizes]]
    kit::spiceinit $folder

    set failure [kit::ngspice $folder run.sp run.log]
    if {$failure ne ""} {
        error "crossings: ngspice failed on $name ($failure), see [file join $folder run.log]"
    }
    return [values [files::slurp [file join $folder run.log] crossings] $names]
}

# Every value of the figures at one corner, by figure
proc crossings::run_corner {corner} {
    variable root
    variable netlist
    variable sizes
    variable folder
    variable figures
    variable lines

    set base [file join $root $folder [dict get $corner name]]
    set results [dict create]
    foreach name {dc zdiff} {
        set names [dict keys [dict filter $figures script {figure about} {
            expr {[lindex $about 0] eq $name}
        }]]
        set results [dict merge $results [bench $name $corner [file join $base $name] $names]]
    }

    foreach line $lines {
        set run [file join $base loop_line$line]
        file delete -force $run
        file mkdir $run
        set header [header $corner $run $line]
        foreach figures_of_state [loop::run $header [file join $root $netlist] [file join $root $sizes] $run] {
            dict for {figure value} $figures_of_state {
                dict lappend results $figure $value
            }
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------
# Each corner runs in its own tclsh
proc crossings::launch {corner} {
    variable script
    variable running
    variable outputs
    set name [dict get $corner name]
    set command [list [info nameofexecutable] $script corner $name 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set outputs $name ""
    fileevent $channel readable [list crossings::collect $channel $name]
    incr running
}

proc crossings::collect {channel name} {
    variable outputs
    variable statuses
    variable running
    variable waiting
    variable done
    dict append outputs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            dict set statuses $name "exit status [lindex $code 2]"
        } else {
            dict set statuses $name [string trim $message]
        }
    } else {
        dict set statuses $name ok
    }
    incr running -1
    if {[llength $waiting] > 0} {
        launch [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    } elseif {$running == 0} {
        set done 1
    }
}

proc crossings::run_all {corners} {
    variable jobs
    variable running 0
    variable outputs [dict create]
    variable statuses [dict create]
    variable waiting [lrange $corners $jobs end]
    variable done 0
    foreach corner [lrange $corners 0 [expr {$jobs - 1}]] {
        launch $corner
    }
    vwait crossings::done
    return [list $outputs $statuses]
}

proc crossings::main {} {
    variable root
    variable limits
    variable netlist
    variable figures

    set start [clock milliseconds]
    set netlist_path [file join $root $netlist]
    if {![file isfile $netlist_path]} {
        error "crossings: no extracted netlist $netlist, run signoff extract signoff/lvds_tx.toml"
    }
    set limits_path [file join $root $limits]
    set rows [rows $limits_path]
    set corners [corners]
    set pairs [overlaps $corners [dict get [spec::limits $limits_path] corners]]
    if {[llength $pairs] > 0} {
        error "crossings: crossing corners equal limits corners: [join $pairs {, }]"
    }

    lassign [run_all $corners] outputs statuses
    set results [dict create]
    set errors 0
    foreach corner $corners {
        set name [dict get $corner name]
        set output [dict get $outputs $name]
        set status [dict get $statuses $name]
        if {$status ne "ok"} {
            puts "$name: corner run failed, $status"
            if {[string trim $output] ne ""} {
                puts [string trim $output]
            }
            set values {}
            incr errors
        } elseif {[catch {values $output [dict keys $figures]} values]} {
            puts "$name: $values"
            set values {}
            incr errors
        }
        dict set results $name $values
    }

    set records [judge $rows $results]
    set format "%-26s %-11s %9s  %-18s %s"
    puts [format $format corner figure worst limit verdict]
    set failed 0
    set judged 0
    foreach record $records {
        lassign $record corner figure worst verdict
        puts [format $format $corner $figure [number $worst] [limit_text [dict get $rows $figure]] $verdict]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        if {$verdict ne "-"} {
            incr judged
        }
    }
    puts ""
    puts [format $format "worst corner" figure worst limit verdict]
    foreach record [worst_corners $rows $records] {
        lassign $record corner figure worst verdict
        puts [format $format $corner $figure [number $worst] [limit_text [dict get $rows $figure]] $verdict]
    }
    puts ""
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "crossings: %d corners, %d figures, %d judged, %d failed, %d corner runs failed, %.0f s" \
              [llength $corners] [llength $records] $judged $failed $errors $seconds]
    return [expr {$failed == 0 && $errors == 0}]
}

proc crossings::number {value} {
    if {[string is double -strict $value]} {
        return [format %.5g $value]
    }
    return $value
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq $crossings::script} {
    if {[llength $::argv] == 2 && [lindex $::argv 0] eq "corner"} {
        set name [lindex $::argv 1]
        if {[catch {
            set chosen {}
            foreach corner [crossings::corners] {
                if {[dict get $corner name] eq $name} {
                    set chosen $corner
                }
            }
            if {$chosen eq ""} {
                error "crossings: no corner $name in the table"
            }
            set results [crossings::run_corner $chosen]
        } message]} {
            puts stderr $message
            exit 1
        }
        dict for {figure values} $results {
            foreach value $values {
                puts [format "%s = %.10g" $figure $value]
            }
        }
        exit 0
    }
    if {[llength $::argv] != 0} {
        puts stderr "usage: tclsh benches/crossings.tcl"
        exit 1
    }
    if {[catch {crossings::main} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
