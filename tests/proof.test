# ==============================================================================
# proof.test    Prediction against simulation comparison tests
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases proof]
source [file join $root alavex proof.tcl]

set scratch [file join $root build tests proof]
file delete -force $scratch
file mkdir $scratch

set limits     [file join $root sizing proof.limits.toml]
set tolerances [dict get [spec::proof $limits] tolerances]
set typical    typical_3.3v_27c_line0_typ
set slow_cold  slow_cold_3.0v_-40c_line1_wcs

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    global cases
    return [file join $cases $name]
}


proc written {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# The passing simulation with the line of one point and figure set to a value,
# or dropped when the value is empty
proc moved {point figure value} {
    set lines {}
    foreach line [split [files::slurp [case simulated.out]] \n] {
        if {[regexp "^\\s*point [string map {. \\.} $point] $figure = " $line]} {
            if {$value eq ""} {
                continue
            }
            set line [format "point %s %s = %e" $point $figure $value]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc compared {text {listed {}} {predicted predicted.csv}} {
    global tolerances
    set path [expr {[file pathtype $predicted] eq "absolute" ? $predicted : [case $predicted]}]
    return [proof::compare [proof::predicted $path] [proof::simulated $text] $tolerances $listed]
}

# The verdict word of a point and figure in the report
proc verdict {result point figure} {
    foreach line [dict get $result lines] {
        if {[lrange $line 0 1] eq [list $point $figure]
            && [regexp {(pass|MISS|listed miss|stale)$} $line -> word]} {
            return $word
        }
    }
    return "no line"
}

proc failures {result pattern} {
    return [llength [lsearch -all -glob [dict get $result failures] $pattern]]
}

# Exit code and printed text of the command line
proc command {args} {
    global root
    set failed [catch {exec tclsh [file join $root alavex proof.tcl] {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
}

# The worst figure of a prediction and a simulation, read in their order and
# then with the rows and point lines reversed
proc worst_in_both_orders {csv text {given ""}} {
    global tolerances
    if {$given eq ""} {
        set given $tolerances
    }
    set forward [written forward.csv $csv]
    set lines [lsearch -inline -all -not -regexp [split $csv \n] {^\s*(#|$)}]
    set backward [written backward.csv [join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] \n]]
    set first  [proof::compare [proof::predicted $forward] [proof::simulated $text] $given {}]
    set second [proof::compare [proof::predicted $backward] [proof::simulated [join [lreverse [split $text \n]] \n]] $given {}]
    return [list [dict get $first worst] [dict get $second worst]]
}

# ------------------------------------------------------------------------------
# Passing case
# ------------------------------------------------------------------------------
test passing {every figure of the passing case passes} -body {
    set result [compared [files::slurp [case simulated.out]]]
    list [dict get $result failures] [lindex [dict get $result lines] end]
} -result {{} {summary  12 pass, 0 MISS, 0 listed miss, 0 stale, 0 failures}}

test report-lines {the report has a header, a line per point and figure, the worst and the summary} -body {
    llength [dict get [compared [files::slurp [case simulated.out]]] lines]
} -result 15

test report-columns {every verdict and every figure of the report starts in one column} -body {
    set table [lrange [dict get [compared [files::slurp [case simulated_listed.out]] \
        [list alavex:miss:proof_${typical}_pm_deg]] lines] 1 end-2]
    set verdicts [lmap line $table {lindex [regexp -inline -indices {(pass|MISS|listed miss|stale)$} $line] 0 0}]
    set figures [lmap line $table {lindex [regexp -inline -indices {  (itail_ma|vcm_v|gain_db|ugf_mhz|pm_deg|zdiff_ohm) } $line] 1 0}]
    list [llength [lsort -unique $verdicts]] [llength [lsort -unique $figures]] [llength $table]
} -result {1 1 12}

test report-worst {the worst line names the point, the figure and its error} -body {
    lindex [dict get [compared [files::slurp [case simulated.out]]] lines] end-1
} -result "worst  $slow_cold ugf_mhz  error +13.426 %  tolerance 20 %  ratio 0.671"

test predicted-entry {a predicted point holds its conditions and its figures} -body {
    dict get [proof::predicted [case predicted.csv]] $slow_cold
} -result {figures {itail_ma 3.41 vcm_v 1.19 gain_db 65.3 ugf_mhz 9.8 pm_deg 63.5 zdiff_ohm 104.2} process ss vdd 3.0 temp -40 line 1 res wcs cap wcs}

test simulated-indented {a point line after spaces is read} -body {
    dict get [proof::simulated [files::slurp [case simulated.out]]] $slow_cold zdiff_ohm
} -result 101.9

# ------------------------------------------------------------------------------
# Each figure just inside and just past its tolerance
# ------------------------------------------------------------------------------
# Predicted values of the typical point are 3.5 mA, 1.2 V, 62 dB, 12 MHz,
# 60 deg and 100 ohm.
foreach {figure inside past} {
    itail_ma    3.3334  3.3331
    vcm_v       1.2199  1.2201
    gain_db     59.01   58.99
    ugf_mhz     14.98   15.02
    pm_deg      64.99   65.01
    zdiff_ohm   83.4    83.3
} {
    test $figure-inside "$figure simulated at $inside passes" -body {
        set result [compared [moved $typical $figure $inside]]
        list [verdict $result $typical $figure] [llength [dict get $result failures]]
    } -result {pass 0}
    test $figure-past "$figure simulated at $past fails" -body {
        set result [compared [moved $typical $figure $past]]
        list [verdict $result $typical $figure] [failures $result "proof: $typical $figure misses, *"]
    } -result {MISS 1}
}

test on-tolerance {a vcm error of 20 mV, a few ulps over in floating point, passes} -body {
    set result [compared [moved $typical vcm_v 1.22]]
    list [verdict $result $typical vcm_v] [llength [dict get $result failures]]
} -result {pass 0}

# ------------------------------------------------------------------------------
# Worst figure whatever the input order
# ------------------------------------------------------------------------------
# Two misses, pm_deg of the typical point at 1.6 of its tolerance and itail_ma
# of the slow_cold point at 2.0 of its own
test worst-order {two unequal misses give the same worst in both input orders} -body {
    set text [moved $typical pm_deg 52.0]
    set text [string map [list "$slow_cold itail_ma = 3.397500e+00" "$slow_cold itail_ma = 3.100000e+00"] $text]
    lassign [worst_in_both_orders [files::slurp [case predicted.csv]] $text] first second
    list [expr {$first eq $second}] [dict get $first point] [dict get $first figure] [format %.3f [dict get $first ratio]]
} -result [list 1 $slow_cold itail_ma 2.000]

test worst-tie-point {a tie goes to the point first in dictionary order, line9 before line10} -body {
    set csv [join {
        point,process,vdd,temp,line,res,cap,pm_deg
        typical_3.3v_27c_line10_typ,tt,3.3,27,10,typ,typ,60.0
        typical_3.3v_27c_line9_typ,tt,3.3,27,9,typ,typ,60.0
    } \n]
    set text [join {
        "point typical_3.3v_27c_line10_typ pm_deg = 5.400000e+01"
        "point typical_3.3v_27c_line9_typ pm_deg = 5.400000e+01"
    } \n]
    lassign [worst_in_both_orders $csv $text] first second
    list [expr {$first eq $second}] [dict get $first point]
} -result {1 typical_3.3v_27c_line9_typ}

test worst-tie-figure {a tie at one point goes to the figure first by name} -body {
    set csv [join {
        point,process,vdd,temp,line,res,cap,pm_deg,gain_db
        typical_3.3v_27c_line0_typ,tt,3.3,27,0,typ,typ,60.0,60.0
    } \n]
    set text [join {
        "point typical_3.3v_27c_line0_typ pm_deg = 5.400000e+01"
        "point typical_3.3v_27c_line0_typ gain_db = 5.400000e+01"
    } \n]
    lassign [worst_in_both_orders $csv $text [dict merge $tolerances {gain_db 5 pm_deg 5}]] first second
    list [expr {$first eq $second}] [dict get $first figure]
} -result {1 gain_db}

# ------------------------------------------------------------------------------
# Simulation output that fails
# ------------------------------------------------------------------------------
test missing-point {a predicted point without simulation fails for each figure} -body {
    set text [files::slurp [case simulated.out]]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "*$slow_cold*"] \n]
    set result [compared $text]
    list [failures $result "proof: $slow_cold * is predicted but not simulated"] [verdict $result $slow_cold itail_ma]
} -result {6 MISS}

test missing-figure {a predicted figure without simulation fails} -body {
    set result [compared [moved $typical zdiff_ohm ""]]
    list [dict get $result failures] [verdict $result $typical zdiff_ohm]
} -result [list [list "proof: $typical zdiff_ohm is predicted but not simulated"] MISS]

test unpredicted-point {a simulated point without prediction fails} -body {
    set text "[files::slurp [case simulated.out]]\npoint fast_hot_3.6v_125c_line0_bcs itail_ma = 3.612000e+00\n"
    dict get [compared $text] failures
} -result {{proof: fast_hot_3.6v_125c_line0_bcs itail_ma is simulated but not predicted}}

test unpredicted-figure {a simulated figure that the point does not predict fails} -body {
    set csv [join {
        point,process,vdd,temp,line,res,cap,itail_ma
        typical_3.3v_27c_line0_typ,tt,3.3,27,0,typ,typ,3.5
    } \n]
    set text [join {
        "point typical_3.3v_27c_line0_typ itail_ma = 3.500000e+00"
        "point typical_3.3v_27c_line0_typ pm_deg = 6.000000e+01"
    } \n]
    dict get [compared $text {} [written one_figure.csv $csv]] failures
} -result {{proof: typical_3.3v_27c_line0_typ pm_deg is simulated but not predicted}}

test garbled-number {a point line whose number ends in a letter fails} -body {
    outcome {proof::simulated "point typical_x itail_ma = 3.5e-3x"}
} -result "proof: the simulation output line 1 is garbled: point typical_x itail_ma = 3.5e-3x"

test garbled-equals {a point line without its equals sign fails} -body {
    outcome {proof::simulated "note\npoint typical_x itail_ma 3.5e-3"}
} -result "proof: the simulation output line 2 is garbled: point typical_x itail_ma 3.5e-3"

test garbled-nan {a point line whose number is nan fails} -body {
    outcome {proof::simulated "point typical_x itail_ma = nan"}
} -result "proof: the simulation output line 1 is garbled: point typical_x itail_ma = nan"

test unknown-figure {a point line with an unknown figure fails} -body {
    outcome {proof::simulated "point typical_x slew_vns = 1.0"}
} -result "proof: the simulation output line 1 names the unknown figure slew_vns"

test repeated-figure {a figure given twice for one point fails} -body {
    outcome {proof::simulated "[files::slurp [case simulated.out]]point $typical pm_deg = 5.9e+01\n"}
} -result "proof: the simulation output line 23 gives pm_deg of $typical a second time"

test zero-relative {a relative figure simulated as zero fails} -body {
    set result [compared [moved $typical ugf_mhz 0]]
    list [dict get $result failures] [verdict $result $typical ugf_mhz]
} -result [list [list "proof: $typical ugf_mhz is simulated as zero, so its relative error has no value"] MISS]

test empty-output {an empty simulation output fails} -body {
    outcome {proof::simulated ""}
} -result "proof: the simulation output holds no point line"

test no-point-lines {a simulation output without point lines fails} -body {
    outcome {proof::simulated "\nCircuit: * lvds_tx proof points\n\npointless\n"}
} -result "proof: the simulation output holds no point line"

# ------------------------------------------------------------------------------
# Predictions that fail
# ------------------------------------------------------------------------------
test csv-missing {a missing prediction file fails} -body {
    outcome {proof::predicted [case no_such.csv]}
} -result "proof: cannot read [case no_such.csv]"

test csv-garbled {a prediction row cut short fails and names its line} -body {
    outcome {proof::predicted [case predicted_garbled.csv]}
} -result "proof: [case predicted_garbled.csv] line 4 has 10 fields, not the 13 of its header"

test csv-repeated {a point predicted twice fails} -body {
    outcome {proof::predicted [case predicted_repeated.csv]}
} -result "proof: [case predicted_repeated.csv] line 4 repeats the point $typical of line 3"

test csv-not-number {a figure that is no number fails} -body {
    set path [written not_number.csv [string map {,62.0, ,62dB,} [files::slurp [case predicted.csv]]]]
    outcome {proof::predicted $path}
} -result "proof: [file join $scratch not_number.csv] line 3 holds gain_db = 62dB, which is not a number"

test csv-unknown-figure {an unknown figure column fails} -body {
    set path [written unknown.csv [string map {zdiff_ohm zcm_ohm} [files::slurp [case predicted.csv]]]]
    outcome {proof::predicted $path}
} -result "proof: [file join $scratch unknown.csv] line 2 names the unknown figure zcm_ohm"

test csv-empty {an empty prediction file fails} -body {
    outcome {proof::predicted [written empty.csv ""]}
} -result "proof: [file join $scratch empty.csv] is empty, it has no header line"

test csv-header-only {a prediction file without rows fails} -body {
    set path [written header_only.csv [join [lrange [split [files::slurp [case predicted.csv]] \n] 0 1] \n]]
    outcome {proof::predicted $path}
} -result "proof: [file join $scratch header_only.csv] has a header and no point row"

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------
test listed-read {the case pending file lists its one proof row and no other key} -body {
    proof::listed [case pending]
} -result [list alavex:miss:proof_${typical}_pm_deg]

test listed-miss {a listed miss passes and is printed as one} -body {
    set result [compared [files::slurp [case simulated_listed.out]] [proof::listed [case pending]]]
    list [dict get $result failures] [verdict $result $typical pm_deg] [lindex [dict get $result lines] end]
} -result {{} {listed miss} {summary  11 pass, 0 MISS, 1 listed miss, 0 stale, 0 failures}}

test unlisted-miss {the same miss unlisted fails} -body {
    set result [compared [files::slurp [case simulated_listed.out]]]
    list [dict get $result failures] [verdict $result $typical pm_deg]
} -result [list [list "proof: $typical pm_deg misses, predicted 60 against simulated 52 is +8.000 deg, past the tolerance of 5 deg"] MISS]

test stale-passes {a listed row whose figure passes fails} -body {
    set result [compared [files::slurp [case simulated.out]] [proof::listed [case pending]]]
    list [dict get $result failures] [verdict $result $typical pm_deg]
} -result [list [list "proof: alavex:miss:proof_${typical}_pm_deg is listed in pending but $typical pm_deg passes, drop the row"] stale]

test stale-no-point {a listed row that names no point fails} -body {
    set key alavex:miss:proof_nowhere_3.3v_27c_line0_typ_pm_deg
    set result [compared [files::slurp [case simulated.out]] [list $key]]
    list [dict get $result failures] [verdict $result nowhere_3.3v_27c_line0_typ pm_deg]
} -result {{{proof: alavex:miss:proof_nowhere_3.3v_27c_line0_typ_pm_deg is listed in pending but names no point and figure of the proof, drop the row}} stale}

test stale-no-figure {a listed row that names a figure the point lacks fails} -body {
    set csv [join [lmap line [split [files::slurp [case predicted.csv]] \n] {regsub {,[^,]*$} $line ""}] \n]
    set text [join [lsearch -all -inline -not -glob [split [files::slurp [case simulated.out]] \n] *zdiff_ohm*] \n]
    set result [compared $text [list alavex:miss:proof_${typical}_zdiff_ohm] [written no_zdiff.csv $csv]]
    failures $result "proof: alavex:miss:proof_${typical}_zdiff_ohm is listed in pending but names no point *"
} -result 1

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
test command-pass {the command exits 0 on a passing case} -body {
    lindex [command compare [case predicted.csv] [case simulated_listed.out] [case pending] $limits] 0
} -result 0

test command-fail {the command exits 1 on a failing case} -body {
    lassign [command compare [case predicted.csv] [case simulated.out] [case pending] $limits] code output
    list $code [string match "*drop the row*" $output]
} -result {1 1}

test command-missing-file {the command exits 1 on a missing file} -body {
    command compare [case predicted.csv] [case no_such.out] [case pending] $limits
} -result [list 1 "proof: cannot read [case no_such.out]"]

test command-usage {the command exits 1 without its four files} -body {
    lindex [command compare [case predicted.csv]] 0
} -result 1

# ------------------------------------------------------------------------------
# Real inputs
# ------------------------------------------------------------------------------
test real-limits {the locked proof file gives a tolerance for every figure} -body {
    lsort [dict keys $tolerances]
} -result [lsort [lmap {figure entry} $proof::figures {lindex $entry 0}]]

test real-pending {the real pending file reads and has no proof row yet} -body {
    proof::listed [file join $root signoff pending]
} -result {}

# ------------------------------------------------------------------------------
# Unbound figures
# ------------------------------------------------------------------------------
proc unbound_case {simulated_supply} {
    set predicted [dict create p1 [dict create process tt vdd 3.3 temp 27 line 0 res typ cap typ \
        figures [dict create itail_ma 3.5 isupply_ma 3.6]]]
    set text "point p1 itail_ma = 3.5\n"
    if {$simulated_supply ne ""} {
        append text "point p1 isupply_ma = $simulated_supply\n"
    }
    return [proof::compare $predicted [proof::simulated $text] $::tolerances {}]
}

test unbound-printed {an unbound figure far off is printed with its error and fails nothing} -body {
    set result [unbound_case 7.2]
    list [dict get $result failures] [lindex [lsearch -inline [dict get $result lines] *isupply_ma*] end] \
        [string match "*-50.000 %*" [lsearch -inline [dict get $result lines] *isupply_ma*]]
} -result {{} unbound 1}

test unbound-missing {an unbound figure that is predicted but not simulated fails} -body {
    dict get [unbound_case ""] failures
} -result {{proof: p1 isupply_ma lacks a prediction or a simulated value}}

cleanupTests
