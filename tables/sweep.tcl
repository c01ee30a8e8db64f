# ==============================================================================
# sweep.tcl    gm/ID and passive tables from the kit's models
# ==============================================================================

set sweep_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sweep_root alavex kit.tcl]
source [file join $sweep_root alavex files.tcl]

namespace eval sweep {
    variable script [file normalize [info script]]

    # --------------------------------------------------------------------------
    # Grid
    # --------------------------------------------------------------------------
    # The widths are every finger width that layout/lvds_tx.tcl draws from the
    # sizes file, and tests/tables.test holds the sizes file to that list.
    variable defaults {
        out        build/tables
        processes  {tt ff ss sf fs}
        temps      {-40 27 125}
        devices    {sg13_hv_nmos sg13_hv_pmos}
        widths     {0.86 1 2 4 5 10}
        lengths    {0.4 0.45 0.5 0.6 0.7 0.85 1 1.5 2}
        vsb        {0 0.5 1 1.5}
        vds        {0.02 0.05 0.1 0.2 0.3 0.5 0.75 1 1.5 2 2.5 3 3.6}
        vgs        {0 1.5 0.05 3.6 0.1}
        passives   {typ bcs wcs}
        jobs       0
        gzip       yes
    }

    # Kit minimum length of each device, below which the model is out of range
    variable minimum_l {sg13_hv_nmos 0.45  sg13_hv_pmos 0.4}

    variable quantities {ids gm gds cgg cgd cgdol cgsol vdss vth}
    variable columns    {id_w gm_id gds_id cgg_w cgd_w vdsat vth}
    variable units      {A/um 1/V 1/V fF/um fF/um V V}

    # Passive units: rhigh at two lengths for each width, cap_cmim at two
    # squares, so that sheet, narrowing, head, area and edge separate
    variable rhigh_widths  {0.5 1 2 4}
    variable rhigh_lengths {2 40}
    variable cmim_sides    {5 30}
    variable rhigh_volts   0.01
    variable cmim_hertz    1e6
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
# Lists are given comma-separated, so each option is one word
proc sweep::options {arguments} {
    variable defaults
    set options $defaults
    foreach {flag value} $arguments {
        set key [string range $flag 2 end]
        if {[string range $flag 0 1] ne "--" || ![dict exists $defaults $key]} {
            error "sweep: unknown option $flag"
        }
        if {$value eq ""} {
            error "sweep: option $flag has no value"
        }
        dict set options $key [expr {$value eq "none" ? {} : [split $value ,]}]
    }
    if {[llength $arguments] % 2 != 0} {
        error "sweep: option [lindex $arguments end] has no value"
    }
    dict set options out [join [dict get $options out] ,]

    foreach key {temps widths lengths vsb vds vgs jobs} {
        foreach number [dict get $options $key] {
            if {![string is double -strict $number]} {
                error "sweep: $key holds $number, which is not a number"
            }
        }
    }
    foreach key {widths lengths vsb vds} {
        set axis [dict get $options $key]
        if {[llength $axis] == 0} {
            error "sweep: $key is empty"
        }
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            if {$high <= $low} {
                error "sweep: $key must rise, $low is followed by $high"
            }
        }
    }
    if {[llength [dict get $options vgs]] % 2 != 1 || [llength [dict get $options vgs]] < 3} {
        error "sweep: vgs is a start followed by pairs of stop and step"
    }
    foreach process [dict get $options processes] {
        if {$process ni {tt ff ss sf fs}} {
            error "sweep: process $process is not one of the kit's hv corners"
        }
    }
    if {[dict get $options gzip] ni {yes no}} {
        error "sweep: gzip is yes or no"
    }
    foreach corner [dict get $options passives] {
        if {$corner ni {typ bcs wcs}} {
            error "sweep: passive corner $corner is not typ, bcs or wcs"
        }
    }
    variable minimum_l
    foreach device [dict get $options devices] {
        if {![dict exists $minimum_l $device]} {
            error "sweep: device $device is not sg13_hv_nmos or sg13_hv_pmos"
        }
    }
    return $options
}

# The vgs axis is a start and segments of their own step, each a dc sweep
proc sweep::vgs_segments {options} {
    set segments {}
    set start [lindex [dict get $options vgs] 0]
    set first 1
    foreach {stop step} [lrange [dict get $options vgs] 1 end] {
        if {!$first} {
            set start [expr {$start + $step}]
        }
        if {$step <= 0 || $stop <= $start} {
            error "sweep: vgs segment to $stop by $step does not rise"
        }
        lappend segments [list $start $stop $step]
        set start $stop
        set first 0
    }
    return $segments
}

proc sweep::vgs_axis {options} {
    set axis {}
    foreach segment [vgs_segments $options] {
        lassign $segment start stop step
        set count [expr {int(round(($stop - $start) / $step)) + 1}]
        for {set index 0} {$index < $count} {incr index} {
            lappend axis [format %.6g [expr {$start + $index * $step}]]
        }
    }
    return $axis
}

# A device's lengths are those of the grid at or above its kit minimum
proc sweep::lengths {options device} {
    variable minimum_l
    set lengths [lmap l [dict get $options lengths] {
        expr {$l >= [dict get $minimum_l $device] - 1e-9 ? $l : [continue]}
    }]
    if {[llength $lengths] == 0} {
        error "sweep: no length of the grid reaches the minimum of $device"
    }
    return $lengths
}



proc sweep::generator_line {arguments} {
    return "# Generated by tables/sweep.tcl[expr {[llength $arguments] ? " [join $arguments]" : ""}]"
}

# ------------------------------------------------------------------------------
# MOS deck
# ------------------------------------------------------------------------------
# The nmos sees gate, drain and bulk at vgs, vds and -vsb against its grounded
# source, and the pmos the same voltages mirrored through gains of -1, so one
# sweep serves both types.
proc sweep::mos_deck {options process temp} {
    variable quantities
    set lines [list "* sweep  sg13_hv MOS at $process, $temp C" \
        ".lib cornerMOShv.lib mos_$process" \
        ".temp $temp" \
        "vgate  g  0 0" \
        "vdrain d  0 0" \
        "vbulk  bn 0 0" \
        "egate  gp 0 g  0 -1" \
        "edrain dp 0 d  0 -1" \
        "ebulk  bp 0 bn 0 -1"]

    set saves {}
    set index 0
    foreach device [dict get $options devices] {
        set nodes [expr {$device eq "sg13_hv_nmos" ? "d g 0 bn" : "dp gp 0 bp"}]
        foreach w [dict get $options widths] {
            foreach l [lengths $options $device] {
                incr index
                lappend lines "xd$index $nodes $device w=${w}u l=${l}u ng=1"
                foreach quantity $quantities {
                    lappend saves "@n.xd$index.n$device\[$quantity\]"
                }
            }
        }
    }

    lappend lines .control "save [join $saves]" "set wr_singlescale" "set wr_vecnames"
    set run 0
    foreach vsb [dict get $options vsb] {
        foreach vds [dict get $options vds] {
            incr run
            lappend lines "alter vbulk dc = [expr {-$vsb}]" "alter vdrain dc = $vds"
            set part 0
            foreach segment [vgs_segments $options] {
                incr part
                lappend lines "dc vgate [join $segment]" "wrdata sweep_${run}_$part.txt all" "destroy all"
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# MOS tables
# ------------------------------------------------------------------------------
# The wrdata files of one vsb and vds, each the vgs scale and then every
# saved vector, named in a header
proc sweep::read_sweep {folder run count vgs_axis} {
    set rows {}
    for {set part 1} {$part <= $count} {incr part} {
        set path [file join $folder sweep_${run}_$part.txt]
        if {[catch {files::slurp $path sweep} text]} {
            error "sweep: ngspice wrote no $path"
        }
        set text [split [string trim $text] \n]
        if {$part == 1} {
            set names [lindex $text 0]
        } elseif {[lindex $text 0] ne $names} {
            error "sweep: $path names other vectors than the first part"
        }
        lappend rows {*}[lrange $text 1 end]
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set count 0
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "sweep: sweep $run in $folder has a row of [llength $row] values under [llength $names] names"
        }
        set vgs [lindex $row 0]
        if {abs($vgs - [lindex $vgs_axis $count]) > 1e-6} {
            error "sweep: sweep $run in $folder has vgs $vgs where the grid has [lindex $vgs_axis $count]"
        }
        foreach name $names value $row {
            dict lappend table $name $value
        }
        incr count
    }
    if {$count != [llength $vgs_axis]} {
        error "sweep: sweep $run in $folder has $count vgs points, the grid [llength $vgs_axis]"
    }
    return $table
}

# The columns of one bias point, gate capacitances with both overlaps
proc sweep::columns {w ids gm gds cgg cgd cgdol cgsol vdss vth} {
    set id [expr {abs($ids)}]
    if {$id <= 0.0} {
        error "sweep: zero drain current, gm/ID has no value"
    }
    return [format "%.5g %.5g %.5g %.5g %.5g %.5g %.5g" \
        [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] \
        [expr {($cgg + $cgdol + $cgsol) * 1e15 / $w}] [expr {($cgd + $cgdol) * 1e15 / $w}] \
        [expr {abs($vdss)}] [expr {abs($vth)}]]
}

proc sweep::vector {sweep name process temp} {
    if {![dict exists $sweep $name]} {
        error "sweep: no vector $name in the sweep of $process, $temp C"
    }
    return [dict get $sweep $name]
}

proc sweep::mos_tables {options process temp folder arguments} {
    variable quantities
    variable columns
    variable units
    set vgs_axis [vgs_axis $options]

    set sweeps {}
    set run 0
    foreach vsb [dict get $options vsb] {
        foreach vds [dict get $options vds] {
            incr run
            lappend sweeps [read_sweep $folder $run [llength [vgs_segments $options]] $vgs_axis]
        }
    }

    set out [file join [dict get $options out] ${process}_${temp}C]
    file mkdir $out
    set index 0
    foreach device [dict get $options devices] {
        set lengths [lengths $options $device]
        foreach w [dict get $options widths] {
            set data {}
            foreach l $lengths {
                incr index
                set names [lmap quantity $quantities {string cat "@n.xd$index.n$device\[$quantity\]"}]
                foreach sweep $sweeps {
                    lassign [lmap name $names {vector $sweep $name $process $temp}] \
                        ids gm gds cgg cgd cgdol cgsol vdss vth
                    foreach a $ids b $gm c $gds d $cgg e $cgd f $cgdol g $cgsol h $vdss i $vth {
                        lappend data [columns $w $a $b $c $d $e $f $g $h $i]
                    }
                }
            }

            set header [list [generator_line $arguments] \
                "device    $device" \
                "process   $process" \
                "temp      $temp" \
                "finger_w  $w" \
                "axis l    [join $lengths]" \
                "axis vsb  [join [dict get $options vsb]]" \
                "axis vds  [join [dict get $options vds]]" \
                "axis vgs  [join [lmap v $vgs_axis {format %.6g $v}]]" \
                "columns   [join $columns]" \
                "units     [join $units]" \
                "data"]
            set text [join [concat $header $data] \n]\n
            set path [file join $out ${device}_w[format %g $w].tbl]
            if {[dict get $options gzip] eq "yes"} {
                set channel [open $path.gz wb]
                puts -nonewline $channel [zlib gzip $text]
                close $channel
            } else {
                files::spit $path $text
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Passive deck and table
# ------------------------------------------------------------------------------
proc sweep::passive_deck {corner temp} {
    variable rhigh_widths
    variable rhigh_lengths
    variable cmim_sides
    variable rhigh_volts
    variable cmim_hertz
    set lines [list "* sweep  rhigh and cap_cmim units at $corner, $temp C" \
        ".lib cornerRES.lib res_$corner" \
        ".lib cornerCAP.lib cap_$corner" \
        ".temp $temp"]
    set prints {}
    foreach w $rhigh_widths {
        foreach l $rhigh_lengths {
            set name rhigh_w${w}_l$l
            lappend lines "v$name n$name 0 $rhigh_volts" "x$name n$name 0 0 rhigh w=${w}u l=${l}u"
            lappend prints "print $name = [expr {$rhigh_volts}] / abs(i(v$name))"
        }
    }
    foreach side $cmim_sides {
        set name cmim_s$side
        lappend lines "v$name n$name 0 dc 0 ac 1" "x$name n$name 0 cap_cmim w=${side}u l=${side}u"
    }
    lappend lines .control op
    foreach line $prints {
        lappend lines "let [lindex $line 1] = [join [lrange $line 3 end]]" "echo [lindex $line 1] = \$&[lindex $line 1]"
    }
    lappend lines "ac lin 1 $cmim_hertz $cmim_hertz"
    foreach side $cmim_sides {
        set name cmim_s$side
        lappend lines "let $name = abs(imag(i(v$name))) / (2 * pi * $cmim_hertz)" "echo $name = \$&$name"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc sweep::printed {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value] || ![string is double -strict $value]} {
        error "sweep: the passive run printed no value of $name"
    }
    return $value
}

# Least-squares line through points, as {slope intercept}
proc sweep::line_fit {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# R = sheet l / (w - narrowing) + 2 head / w and C = area w l + edge 2 (w + l).
# Each width gives a resistance per length and a head, and the conductance per
# length is linear in w.
proc sweep::passive_table {corner temp folder arguments out} {
    variable rhigh_widths
    variable rhigh_lengths
    variable cmim_sides
    set output [files::slurp [file join $folder run.out] sweep]

    lassign $rhigh_lengths short long
    set per_length {}
    set heads {}
    foreach w $rhigh_widths {
        set r_short [printed $output rhigh_w${w}_l$short]
        set r_long  [printed $output rhigh_w${w}_l$long]
        set slope [expr {($r_long - $r_short) / ($long - $short)}]
        lappend per_length [expr {1.0 / $slope}]
        lappend heads [expr {($r_short - $slope * $short) / 2.0 * $w}]
    }
    lassign [line_fit $rhigh_widths $per_length] conductance offset
    set sheet [expr {1.0 / $conductance}]
    set narrowing [expr {-$offset * $sheet}]
    set head [expr {[tcl::mathop::+ {*}$heads] / [llength $heads]}]

    lassign $cmim_sides small large
    set c_small [expr {[printed $output cmim_s$small] * 1e15}]
    set c_large [expr {[printed $output cmim_s$large] * 1e15}]
    set a_small [expr {$small * $small}]
    set a_large [expr {$large * $large}]
    set p_small [expr {4.0 * $small}]
    set p_large [expr {4.0 * $large}]
    set determinant [expr {$a_small * $p_large - $a_large * $p_small}]
    set area [expr {($c_small * $p_large - $c_large * $p_small) / $determinant}]
    set edge [expr {($a_small * $c_large - $a_large * $c_small) / $determinant}]

    set text [join [list [generator_line $arguments] \
        "corner               $corner" \
        "temp                 $temp" \
        [format "rhigh_sheet_ohm      %.6g" $sheet] \
        [format "rhigh_narrowing_um   %.6g" $narrowing] \
        [format "rhigh_head_ohm_um    %.6g" $head] \
        "rhigh_w_um           [lindex $rhigh_widths 0] [lindex $rhigh_widths end]" \
        "rhigh_l_um           $short $long" \
        [format "cmim_area_ff_um2     %.6g" $area] \
        [format "cmim_edge_ff_um      %.6g" $edge] \
        "cmim_side_um         $small $large"] \n]\n
    file mkdir $out
    files::spit [file join $out passive_${corner}_${temp}C.tbl] $text
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# One run is one MOS process or one passive corner at one temperature, with
# its own folder and one ngspice thread.
proc sweep::runs {options} {
    set runs {}
    foreach process [expr {[llength [dict get $options devices]] ? [dict get $options processes] : {}}] {
        foreach temp [dict get $options temps] {
            lappend runs [list mos $process $temp]
        }
    }
    foreach corner [dict get $options passives] {
        foreach temp [dict get $options temps] {
            lappend runs [list passive $corner $temp]
        }
    }
    return $runs
}

# Simulates one run and writes its tables
proc sweep::one {options run arguments} {
    lassign $run kind name temp
    set folder [file join [dict get $options out] run ${kind}_${name}_${temp}C]
    file delete -force $folder
    file mkdir $folder
    kit::spiceinit $folder
    if {$kind eq "mos"} {
        files::spit [file join $folder run.sp] [mos_deck $options $name $temp]
    } else {
        files::spit [file join $folder run.sp] [passive_deck $name $temp]
    }

    set failure [kit::ngspice $folder run.sp run.out]
    set output [files::slurp [file join $folder run.out] sweep]
    if {$failure ne "" || [regexp -line {^\s*(Error|error:|Fatal)} $output]} {
        error "sweep: ngspice failed at $kind $name, $temp C, see [file join $folder run.out]"
    }

    if {$kind eq "mos"} {
        mos_tables $options $name $temp $folder $arguments
        file delete {*}[glob -nocomplain -directory $folder sweep_*.txt]
    } else {
        passive_table $name $temp $folder $arguments [dict get $options out]
    }
}

proc sweep::collect {channel run} {
    variable outputs
    append outputs($run) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            set ::sweep::event [list $run failed]
        } else {
            set ::sweep::event [list $run done]
        }
    }
}

# Keeps up to jobs runs going, each in a process of its own, so that the
# tables are written in parallel too
proc sweep::all {options arguments} {
    variable outputs
    variable script
    array unset outputs
    set jobs [dict get $options jobs]
    if {$jobs <= 0} {
        set jobs [exec nproc]
    }
    set queue [runs $options]
    set running 0
    set failures {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set outputs($run) ""
            set command [list [info nameofexecutable] $script {*}$arguments --run [join $run ,]]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sweep::collect $channel $run]
            incr running
        }
        vwait ::sweep::event
        lassign $::sweep::event run state
        incr running -1
        if {$state ne "done"} {
            lappend failures [string trim $outputs($run)]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# A --run option, which the parallel runs get, does one run alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set arguments $::argv
        set run {}
        set index [lsearch -exact $arguments --run]
        if {$index >= 0} {
            set run [split [lindex $arguments [expr {$index + 1}]] ,]
            set arguments [lreplace $arguments $index [expr {$index + 1}]]
        }
        set options [sweep::options $arguments]
        file mkdir [dict get $options out]
        if {[llength $run]} {
            sweep::one $options $run $arguments
        } else {
            sweep::all $options $arguments
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
