# ==============================================================================
# study.tcl    Termination study: open-pin sizing in the terminated bench
# ==============================================================================

set study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_root benches loop.tcl]
source [file join $study_root alavex spec.tcl]

namespace eval study {
    variable root $study_root
    variable folder [file join $study_root build study]

    # --------------------------------------------------------------------------
    # Runs
    # --------------------------------------------------------------------------
    variable typical   {mos tt res typ cap typ temp 27 vdd 3.3}
    variable slow_cold {mos ss res wcs cap wcs temp -40 vdd 3.6}
    variable loads     {terminated open current}
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# A bench with its own kit lines, netlist, parameters and vdd taken out for
# the header, the netlist and the parameters beside the sizes of the run
proc study::deck {bench header netlist sizes_path} {
    set lines [list "* study  [file rootname [file tail $bench]]" ".include $header" ".include $netlist" \
                   ".include [parameters::path $sizes_path]"]
    foreach line [lrange [split [files::slurp $bench study] \n] 1 end] {
        if {[regexp {^\.(lib|include)\s} $line] || [regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# One line of a deck replaced by others, failing when the line is not there
# exactly once
proc study::replace {text pattern replacement} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "study: the deck holds [llength $found] lines matching $pattern, not one"
    }
    set index [lindex $found 0]
    return [join [lreplace $lines $index $index {*}$replacement] \n]
}

# The zse or zcm deck with its load, and the operating point of data state 1
# printed before the sweeps
# The DC current load carries the current that the 100 ohm carried in the dc
# run, out of the high pin and into the low one. What the tail carries beyond
# it must pass the sense resistors, which is the flaw of such a bench.
proc study::loaded {text bench load load_current} {
    set current [list ".param iload=$load_current" "iload outp outn dc {iload*(2*state-1)}"]
    if {$bench eq "zse"} {
        switch -- $load {
            terminated {}
            open       {set text [replace $text {^rload\s} {}]}
            current    {set text [replace $text {^rload\s} $current]}
        }
    } else {
        set pins [list "itestp 0 outp dc 0 ac 0.5" "itestn 0 outn dc 0 ac 0.5"]
        switch -- $load {
            terminated {}
            open - current {
                set text [replace $text {^rloadp\s} {}]
                set text [replace $text {^rloadn\s} {}]
                set text [replace $text {^itest\s} [expr {$load eq "open" ? $pins : [concat $pins $current]}]]
            }
        }
    }
    return [replace $text {^\.control$} [list .control op \
        "let op_ptop = v(xdut.ptop)" "let op_nbot = v(xdut.nbot)" "let op_vcm = (v(outp) + v(outn)) / 2" \
        "print op_ptop op_nbot op_vcm"]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Every value printed under a name, which must be there and be a number
proc study::values {output name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $output] {
        if {![string is double -strict $value]} {
            error "study: unparsed $name in: $line"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "study: the run printed no $name"
    }
    return $values
}

# The study driver's loop figures are reported only once its Vod at tt lies
# inside the vod row
proc study::vod_gate {vod_mv limits} {
    foreach row [dict get $limits rows] {
        if {[dict get $row name] ne "vod"} {
            continue
        }
        foreach value $vod_mv {
            if {$value < [dict get $row min] || $value > [dict get $row max]} {
                error "study: Vod of [format %.1f $value] mV at tt lies outside the vod row,\
                    [dict get $row min] to [dict get $row max] mV, so its loop figures say nothing of the CMFB"
            }
        }
        return ok
    }
    error "study: the limits have no vod row"
}

# The least of a figure over labelled values, ties to the label first in
# dictionary order
proc study::least {records} {
    if {[llength $records] == 0} {
        error "study: no value to compare"
    }
    return [lindex [lsort -real -index 1 [lsort -dictionary -index 0 $records]] 0]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc study::simulate {name text} {
    variable folder
    set run [file join $folder run $name]
    file delete -force $run
    file mkdir $run
    kit::spiceinit $run
    files::spit [file join $run run.sp] "$text\n"
    set failure [kit::ngspice $run run.sp run.log]
    set output [files::slurp [file join $run run.log] study]
    if {$failure ne "" || [regexp -line {^\s*(Error|error:)} $output]} {
        error "study: ngspice failed on $name, see [file join $run run.log]"
    }
    return $output
}

proc study::header {name corner line} {
    variable folder
    file mkdir [file join $folder headers]
    return [loop::header [file join $folder headers ${name}_line$line.spice] [dict merge $corner [dict create line $line]]]
}

# Vod and Vcm of the dc bench in both data states
proc study::dc {driver netlist sizes_path} {
    variable root
    variable typical
    set output [simulate dc_$driver [deck [file join $root benches dc.sp] [header tt $typical 0] $netlist $sizes_path]]
    return [dict create vod_mv [values $output vod_mv] vcm_v [values $output vcm_v]]
}

# Loop figures of the terminated loop bench, with the common mode of its
# operating point
proc study::loop {driver netlist sizes_path name corner line} {
    variable folder
    set run [file join $folder run loop_${driver}_${name}_line$line]
    file delete -force $run
    file mkdir $run
    set figures [loop::run [header $name $corner $line] $netlist $sizes_path $run]
    return [dict create \
        gain_db [lindex [least [lmap f $figures {list state [dict get $f gain_db]}]] 1] \
        pm_deg  [lindex [least [lmap f $figures {list state [dict get $f pm_deg]}]] 1]]
}

proc study::impedance {driver netlist sizes_path bench load load_current} {
    variable root
    variable typical
    set deck [deck [file join $root benches $bench.sp] [header tt $typical 0] $netlist $sizes_path]
    set text [loaded $deck $bench $load $load_current]
    set output [simulate ${bench}_${load}_$driver $text]
    set readings [values $output ${bench}_ohm]
    return [dict create \
        ${bench}_ohm [lindex [least [lmap value $readings {list reading $value}]] 1] \
        ${bench}_high_ohm [tcl::mathfunc::max {*}$readings] \
        ptop [lindex [values $output op_ptop] 0] \
        nbot [lindex [values $output op_nbot] 0] \
        vcm  [lindex [values $output op_vcm] 0]]
}

proc study::operating {netlist sizes_path name corner line} {
    variable folder
    set run [file join $folder run op_[file rootname [file tail $netlist]]_${name}_line$line]
    file delete -force $run
    file mkdir $run
    set output [loop::simulate [header $name $corner $line] $sizes_path [files::slurp $netlist study] $run loop_op.sp]
    return [dict create vcm [lindex [values $output op_vcm] 0] \
        ptop [lindex [values $output op_ptop] 0] nbot [lindex [values $output op_nbot] 0]]
}

# ------------------------------------------------------------------------------
# Whole study
# ------------------------------------------------------------------------------
# The study's targets are the committed ones with the CMFB and compensation
# steps given open pins. The engine sizes them into build/study, and both
# drivers run from their schematic netlists.
proc study::run {} {
    variable root
    variable folder
    variable typical
    variable slow_cold
    variable loads
    file mkdir $folder

    set targets [file join $folder lvds_tx_open.tcl]
    set text [files::slurp [file join $root spec lvds_tx.tcl] study]
    set count [regsub -line {^loop_load\s+terminated\s*$} $text "loop_load       open" text]
    if {$count != 1} {
        error "study: spec/lvds_tx.tcl holds no single loop_load terminated line"
    }
    files::spit $targets $text
    set study_sizes [file join $folder lvds_tx_open.sizes.tcl]
    set study_netlist [file join $folder lvds_tx_open.spice]
    exec tclsh [file join $root alavex alavex.tcl] size $targets $study_sizes >@ stdout 2>@ stderr
    exec tclsh [file join $root alavex netlist.tcl] $study_sizes $study_netlist >@ stdout 2>@ stderr

    set drivers [dict create \
        engine [list [file join $root design lvds_tx.spice] [file join $root design lvds_tx.sizes.tcl]] \
        study  [list $study_netlist $study_sizes]]
    set limits [spec::limits [file join $root signoff lvds_tx.limits.toml]]
    set result [dict create]

    dict for {driver paths} $drivers {
        lassign $paths netlist sizes_path
        set dc [dc $driver $netlist $sizes_path]
        dict set result $driver dc $dc
        if {$driver eq "study"} {
            vod_gate [dict get $dc vod_mv] $limits
        }
        foreach {name corner} [list tt $typical ss_3.6v_-40c $slow_cold] {
            foreach line {0 1} {
                dict set result $driver loop $name $line [dict merge \
                    [loop $driver $netlist $sizes_path $name $corner $line] \
                    [operating $netlist $sizes_path $name $corner $line]]
            }
        }
        set load_current [expr {[lindex [dict get $dc vod_mv] 0] / 1000.0 / 100.0}]
        dict set result $driver load_current_ma [expr {$load_current * 1e3}]
        foreach bench {zse zcm} {
            foreach load $loads {
                dict set result $driver $bench $load [impedance $driver $netlist $sizes_path $bench $load $load_current]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {study::run} result]} {
        puts stderr $result
        exit 1
    }
    dict for {driver figures} $result {
        puts "$driver dc vod_mv [dict get $figures dc vod_mv] vcm_v [dict get $figures dc vcm_v] load_current_ma [dict get $figures load_current_ma]"
        dict for {name lines} [dict get $figures loop] {
            dict for {line values} $lines {
                puts [format "%-7s loop %-13s line %s  gain %6.2f dB  pm %6.2f deg  vcm %.4f V  ptop %.3f V  nbot %.3f V" \
                    $driver $name $line [dict get $values gain_db] [dict get $values pm_deg] \
                    [dict get $values vcm] [dict get $values ptop] [dict get $values nbot]]
            }
        }
        foreach bench {zse zcm} {
            dict for {load values} [dict get $figures $bench] {
                puts [format "%-7s %s %-10s least %10.4g ohm  greatest %10.4g ohm  vcm %.4f V  ptop %.3f V  nbot %.3f V" \
                    $driver $bench $load [dict get $values ${bench}_ohm] [dict get $values ${bench}_high_ohm] \
                    [dict get $values vcm] [dict get $values ptop] [dict get $values nbot]]
            }
        }
    }
}
