# ==============================================================================
# solver.test    KLU against the default solver on the extracted block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests solver]
source [file join $root benches crossings.tcl]
file delete -force $scratch
file mkdir $scratch

set netlist [file join $root build extracted lvds_tx.spice]
set sizes   [file join $root design lvds_tx.sizes.tcl]
set typical [dict create process tt vdd 3.3 temp 27 res typ cap typ]

# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
# The sign-off runs every bench with KLU, so each bench kind must give the
# default solver's figures, far closer than a factor of two or a swapped sign.
# Voltages, currents and impedances came out equal to the printed digits on
# the extracted block, and the loop figures within 3.4e-6.
# figure            bound     kind
set bounds {
    vod_mv          {0.008    absolute}
    vcm_v           {8e-6     absolute}
    isupply_ma      {1e-5     relative}
    itail_ma        {1e-5     relative}
    zdiff_ohm       {1e-5     relative}
    zdiff_total_ohm {1e-5     relative}
    zdiff_100m_ohm  {1e-5     relative}
    gain_db         {1e-5     relative}
    ugf_mhz         {1e-5     relative}
    pm_deg          {1e-5     relative}
}

# The difference of two values in the kind of the figure's bound
proc difference {figure klu other} {
    global bounds
    if {![dict exists $bounds $figure]} {
        error "solver: no bound for $figure"
    }
    lassign [dict get $bounds $figure] bound kind
    set difference [expr {abs($klu - $other)}]
    if {$kind eq "relative"} {
        set difference [expr {$difference / abs($other)}]
    }
    return $difference
}

proc apart {figure klu other} {
    global bounds
    return [expr {[difference $figure $klu $other] > [lindex [dict get $bounds $figure] 0]}]
}

# Misses of one figure's values under the two solvers, in the order printed
proc misses {figure klu other} {
    if {[llength $klu] != [llength $other] || [llength $klu] == 0} {
        return [list "$figure: [llength $klu] values with KLU, [llength $other] without"]
    }
    set found {}
    foreach one $klu two $other {
        if {[apart $figure $one $two]} {
            lappend found "$figure: $one with KLU, $two without"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A bench deck as the crossing runs write it, with the solver named in its
# .options line, run in a folder of its own. Returns the figures and the
# solver that ngspice reports.
proc deck_run {bench solver names} {
    global root scratch netlist sizes typical
    set folder [file join $scratch ${bench}_$solver]
    file mkdir $folder
    set header [crossings::header $typical $folder 0]
    set text [crossings::deck [file join $root benches $bench.sp] $header $netlist $sizes]
    if {[regsub -all -line {^\.options klu$} $text ".options $solver" text] != 1} {
        error "solver: benches/$bench.sp holds no single .options klu line"
    }
    files::spit [file join $folder run.sp] $text
    kit::spiceinit $folder
    set start [clock milliseconds]
    set failure [kit::ngspice $folder run.sp run.log]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [files::slurp [file join $folder run.log] solver]
    if {$failure ne ""} {
        error "solver: ngspice failed on $bench with $solver, see [file join $folder run.log]"
    }
    return [list [crossings::values $log $names] [used $log] $seconds]
}

proc loop_run {solver} {
    global scratch netlist sizes typical
    set folder [file join $scratch loop_$solver]
    file mkdir $folder
    set header [crossings::header $typical $folder 1]
    set start [clock milliseconds]
    set results [loop::run $header $netlist $sizes $folder $solver]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures [dict create]
    foreach result $results {
        dict for {name value} $result {
            dict lappend figures $name $value
        }
    }
    return [list $figures [used [files::slurp [file join $folder loop_run.log] solver]] $seconds]
}

# The solvers that ngspice reports, one a run
proc used {log} {
    return [lsort -unique [regexp -all -inline -line {^Using \S+} $log]]
}

# The misses of every figure, with the largest difference of each printed
proc compare {klu other} {
    lassign $klu figures_klu solver_klu seconds_klu
    lassign $other figures_other solver_other seconds_other
    set found {}
    dict for {figure values} $figures_other {
        set with [expr {[dict exists $figures_klu $figure] ? [dict get $figures_klu $figure] : {}}]
        lappend found {*}[misses $figure $with $values]
        set largest 0.0
        foreach one $with two $values {
            if {$one ne "" && $two ne ""} {
                set largest [expr {max($largest, [difference $figure $one $two])}]
            }
        }
        puts [format "%-16s largest difference %.3g, %s" $figure $largest [lindex [dict get $::bounds $figure] 1]]
    }
    puts [format "%-16s KLU %.2f s, default %.2f s" run $seconds_klu $seconds_other]
    return [list $solver_klu $solver_other $found]
}

# ------------------------------------------------------------------------------
# Comparison helpers
# ------------------------------------------------------------------------------
test bound-absolute {a Vod 0.009 mV apart misses and 0.007 mV apart holds} -body {
    list [apart vod_mv 350.009 350.0] [apart vod_mv 350.007 350.0]
} -result {1 0}

test bound-relative {a phase margin 1.1e-5 apart misses in either order, 0.9e-5 holds} -body {
    list [apart pm_deg 80.00088 80.0] [apart pm_deg 80.0 80.00088] [apart pm_deg 80.00072 80.0]
} -result {1 1 0}

test bound-current {a supply current 1.1e-5 apart misses, 0.9e-5 holds} -body {
    list [apart isupply_ma 3.6000396 3.6] [apart isupply_ma 3.6000324 3.6]
} -result {1 0}

test bound-factor-two {a loop twice as fast misses} -body {
    misses ugf_mhz {20.0 18.0} {10.0 18.0}
} -result {{ugf_mhz: 20.0 with KLU, 10.0 without}}

test bound-count {a figure missing under one solver misses} -body {
    misses gain_db {62.1} {62.1 63.0}
} -result {{gain_db: 1 values with KLU, 2 without}}

test bound-unknown {a figure without a bound fails} -body {
    apart eye_mv 1.0 1.0
} -returnCodes error -result {solver: no bound for eye_mv}

# ------------------------------------------------------------------------------
# Extracted block at tt
# ------------------------------------------------------------------------------
test extracted-netlist {the extracted netlist is there} -body {
    file isfile $netlist
} -result 1

test dc-kind {the operating point of both data states is the same under both solvers} -body {
    set names {vod_mv vcm_v isupply_ma itail_ma}
    compare [deck_run dc klu $names] [deck_run dc sparse $names]
} -result {{{Using KLU}} {{Using SPARSE}} {}}

test ac-kind {the zdiff sweep of both data states is the same under both solvers} -body {
    set names {zdiff_ohm zdiff_total_ohm zdiff_100m_ohm}
    compare [deck_run zdiff klu $names] [deck_run zdiff sparse $names]
} -result {{{Using KLU}} {{Using SPARSE}} {}}

test loop-kind {the loop figures of both data states at line 1 are the same under both solvers} -body {
    compare [loop_run klu] [loop_run sparse]
} -result {{{Using KLU}} {{Using SPARSE}} {}}

cleanupTests
