# ==============================================================================
# proof.tcl    Predicted figures against their simulation
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval proof {

    # --------------------------------------------------------------------------
    # Figures and their tolerances
    # --------------------------------------------------------------------------
    # figure      tolerance   error      scale  unit
    variable figures {
        itail_ma    {itail_pct  relative   100    %}
        vcm_v       {vcm_mv     absolute   1000   mV}
        gain_db     {gain_db    absolute   1      dB}
        ugf_mhz     {ugf_pct    relative   100    %}
        pm_deg      {pm_deg     absolute   1      deg}
        zdiff_ohm   {zdiff_pct  relative   100    %}
    }

    # Figures that are predicted and simulated but that no tolerance binds.
    # They are printed with their error and judge nothing.
    variable unbound {
        isupply_ma  {relative   100    %}
    }

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------
    variable conditions  {point process vdd temp line res cap}
    variable numeric     {vdd temp line}
    variable prefix      alavex:miss:proof_
    variable verdicts    {pass MISS {listed miss} stale}

    # An error that lands on its tolerance comes out a few ulps either side of
    # it, so this much past the tolerance still passes.
    variable rounding 1e-9
}

# ------------------------------------------------------------------------------
# Files and numbers
# ------------------------------------------------------------------------------

# The value of a number, or nothing for a text that is none. Tcl takes nan
# and inf for doubles and reads 010 as the octal 8, so all three are refused.
proc proof::real {text} {
    if {![string is double -strict $text]
        || [regexp {^\s*[+-]?0[0-9]} $text]
        || [catch {expr {double($text)}} value]
        || abs($value) == Inf} {
        return ""
    }
    return $value
}

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------
proc proof::header {path number fields} {
    variable figures
    variable conditions
    set count [llength $conditions]
    if {[lrange $fields 0 [expr {$count - 1}]] ne $conditions} {
        error "proof: $path line $number is not a header starting [join $conditions ,]"
    }
    set names [lrange $fields $count end]
    if {[llength $names] == 0} {
        error "proof: $path line $number names no figure"
    }
    variable unbound
    foreach name $names {
        if {![dict exists $figures $name] && ![dict exists $unbound $name]} {
            error "proof: $path line $number names the unknown figure $name"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "proof: $path line $number names the figure $name twice"
        }
    }
    return $fields
}

proc proof::row {path number header fields} {
    variable conditions
    variable numeric
    if {[llength $fields] != [llength $header]} {
        error "proof: $path line $number has [llength $fields] fields, not the [llength $header] of its header"
    }
    set row [dict create figures {}]
    foreach name $header field $fields {
        set value $field
        if {($name ni $conditions || $name in $numeric) && [set value [real $field]] eq ""} {
            error "proof: $path line $number holds $name = $field, which is not a number"
        }
        if {$name in $conditions} {
            dict set row $name $field
        } else {
            dict set row figures $name $value
        }
    }

    set point [dict get $row point]
    if {![regexp {^\S+$} $point]} {
        error "proof: $path line $number has the point id '$point', which is empty or holds a space"
    }
    foreach {name choices} [list process $::spec::processes res $::spec::passives cap $::spec::passives] {
        if {[dict get $row $name] ni $choices} {
            error "proof: $path line $number has $name [dict get $row $name], not one of [join $choices {, }]"
        }
    }
    return $row
}

proc proof::predicted {path} {
    set header {}
    set points [dict create]
    set first [dict create]
    set number 0
    foreach line [split [files::slurp $path proof] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $header] == 0} {
            set header [header $path $number $fields]
            continue
        }

        set row [row $path $number $header $fields]
        set point [dict get $row point]
        if {[dict exists $points $point]} {
            error "proof: $path line $number repeats the point $point of line [dict get $first $point]"
        }
        dict set first $point $number
        dict set points $point [dict remove $row point]
    }

    if {[llength $header] == 0} {
        error "proof: $path is empty, it has no header line"
    }
    if {[dict size $points] == 0} {
        error "proof: $path has a header and no point row"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------
proc proof::simulated {text {source "the simulation output"}} {
    variable figures
    variable unbound
    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^[ \t]*point\s} $line]} {
            continue
        }
        if {![regexp {^[ \t]*point[ \t]+(\S+)[ \t]+(\S+)[ \t]+=[ \t]+(\S+)\s*$} $line -> point figure given]
            || [set value [real $given]] eq ""} {
            error "proof: $source line $number is garbled: [string trim $line]"
        }
        if {![dict exists $figures $figure] && ![dict exists $unbound $figure]} {
            error "proof: $source line $number names the unknown figure $figure"
        }
        if {[dict exists $points $point $figure]} {
            error "proof: $source line $number gives $figure of $point a second time"
        }
        dict set points $point $figure $value
    }
    if {[dict size $points] == 0} {
        error "proof: $source holds no point line"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------
proc proof::listed {path} {
    variable prefix
    set keys {}
    set number 0
    foreach line [split [files::slurp $path proof] \n] {
        incr number
        if {![regexp {^\s*([^\s#]\S*)} $line -> key] || ![string match $prefix* $key]} {
            continue
        }
        if {$key in $keys} {
            error "proof: $path line $number lists $key a second time"
        }
        lappend keys $key
    }
    return $keys
}

# The point and figure that a listed key names, the figure empty when the key
# ends in none
proc proof::named {key} {
    variable figures
    variable prefix
    set rest [string range $key [string length $prefix] end]
    foreach figure [dict keys $figures] {
        if {[string match *_$figure $rest]} {
            return [list [string range $rest 0 end-[string length _$figure]] $figure]
        }
    }
    return [list $rest ""]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
proc proof::shown {value} {
    return [expr {$value eq "" ? "-" : [format %.6g $value]}]
}

# Rows of cells as lines, with text to the left and numbers to the right of
# their columns
proc proof::aligned {rows aligns} {
    set widths [lrepeat [llength $aligns] 0]
    foreach row $rows {
        set widths [lmap cell $row width $widths {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    foreach row $rows {
        set cells [lmap cell $row width $widths align $aligns {format "%${align}${width}s" $cell}]
        lappend lines [string trimright [join $cells "  "]]
    }
    return $lines
}

# Error in the unit of the tolerance, or nothing when a relative error has no
# value
proc proof::error_of {figure predicted simulated} {
    variable figures
    lassign [dict get $figures $figure] name kind scale
    if {$kind eq "absolute"} {
        return [expr {$scale * ($predicted - $simulated)}]
    }
    if {$simulated == 0.0} {
        return ""
    }
    return [expr {$scale * ($predicted - $simulated) / $simulated}]
}

proc proof::compare {predicted simulated tolerances listed} {
    variable figures
    variable unbound
    variable prefix
    variable verdicts
    variable rounding

    dict for {figure entry} $figures {
        set name [lindex $entry 0]
        if {![dict exists $tolerances $name] || [real [dict get $tolerances $name]] eq ""} {
            error "proof: the tolerances give no number for $name"
        }
    }

    set rows [list {point figure predicted simulated error tolerance verdict}]
    set failures {}
    set candidates {}
    set named {}
    set counts [dict create]
    foreach verdict $verdicts {
        dict set counts $verdict 0
    }

    # Points and figures
    set points [lsort -dictionary -unique [concat [dict keys $predicted] [dict keys $simulated]]]
    foreach point $points {
        set predictions {}
        if {[dict exists $predicted $point]} {
            set predictions [dict get $predicted $point figures]
        }
        set simulations {}
        if {[dict exists $simulated $point]} {
            set simulations [dict get $simulated $point]
        }
        set present [concat [dict keys $predictions] [dict keys $simulations]]
        foreach figure $present {
            if {![dict exists $figures $figure] && ![dict exists $unbound $figure]} {
                error "proof: $point has the figure $figure, which has no tolerance"
            }
        }

        foreach figure [dict keys $unbound] {
            if {$figure ni $present} {
                continue
            }
            lassign [dict get $unbound $figure] kind scale unit
            set guess [expr {[dict exists $predictions $figure] ? [dict get $predictions $figure] : ""}]
            set value [expr {[dict exists $simulations $figure] ? [dict get $simulations $figure] : ""}]
            if {$guess eq "" || $value eq "" || $value == 0.0} {
                lappend failures "proof: $point $figure lacks a prediction or a simulated value"
                continue
            }
            set error [expr {$scale * ($guess - $value) / $value}]
            lappend rows [list $point $figure [shown $guess] [shown $value] [format "%+.3f %-3s" $error $unit] - unbound]
        }

        foreach figure [dict keys $figures] {
            if {$figure ni $present} {
                continue
            }
            lassign [dict get $figures $figure] name kind scale unit
            set tolerance [dict get $tolerances $name]
            set key $prefix${point}_$figure
            lappend named $key
            set guess [expr {[dict exists $predictions $figure] ? [dict get $predictions $figure] : ""}]
            set value [expr {[dict exists $simulations $figure] ? [dict get $simulations $figure] : ""}]
            set error ""
            set verdict MISS

            if {$guess eq ""} {
                lappend failures "proof: $point $figure is simulated but not predicted"
            } elseif {$value eq ""} {
                lappend failures "proof: $point $figure is predicted but not simulated"
            } elseif {[set error [error_of $figure $guess $value]] eq ""} {
                lappend failures "proof: $point $figure is simulated as zero, so its relative error has no value"
            } else {
                set ratio [expr {$tolerance > 0 ? abs($error) / $tolerance : (abs($error) > 0 ? Inf : 0.0)}]
                lappend candidates [list $ratio $point $figure $error $tolerance]
                set within [expr {abs($error) <= $tolerance + $rounding}]
                set excused [expr {$key in $listed}]
                if {$within && !$excused} {
                    set verdict pass
                } elseif {$within} {
                    set verdict stale
                    lappend failures "proof: $key is listed in pending but $point $figure passes, drop the row"
                } elseif {$excused} {
                    set verdict "listed miss"
                } else {
                    lappend failures [format "proof: %s %s misses, predicted %s against simulated %s is %+.3f %s, past the tolerance of %g %s" \
                        $point $figure [shown $guess] [shown $value] $error $unit $tolerance $unit]
                }
            }

            dict incr counts $verdict
            set shown_error [expr {$error eq "" ? "-" : [format "%+.3f %-3s" $error $unit]}]
            lappend rows [list $point $figure [shown $guess] [shown $value] $shown_error \
                [format "%g %-3s" $tolerance $unit] $verdict]
        }
    }

    # Listed keys that name nothing
    foreach key $listed {
        if {$key in $named} {
            continue
        }
        lassign [named $key] point figure
        dict incr counts stale
        lappend failures "proof: $key is listed in pending but names no point and figure of the proof, drop the row"
        lappend rows [list $point [expr {$figure eq "" ? "-" : $figure}] - - - - stale]
    }

    set lines [aligned $rows {- - "" "" "" "" -}]

    # Worst figure
    set worst {}
    if {[llength $candidates] > 0} {
        set candidates [lsort -dictionary -index 2 $candidates]
        set candidates [lsort -dictionary -index 1 $candidates]
        set candidates [lsort -real -decreasing -index 0 $candidates]
        lassign [lindex $candidates 0] ratio point figure error tolerance
        set unit [lindex [dict get $figures $figure] 3]
        set worst [dict create point $point figure $figure error $error tolerance $tolerance ratio $ratio]
        lappend lines [format "worst  %s %s  error %+.3f %s  tolerance %g %s  ratio %.3f" \
            $point $figure $error $unit $tolerance $unit $ratio]
    } else {
        lappend lines "worst  none, no figure has both a prediction and a simulated value"
    }

    lappend lines [format "summary  %d pass, %d MISS, %d listed miss, %d stale, %d failures" \
        [dict get $counts pass] [dict get $counts MISS] [dict get $counts "listed miss"] \
        [dict get $counts stale] [llength $failures]]

    return [dict create lines $lines failures $failures worst $worst]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
proc proof::report {predicted_path simulation_path pending_path limits_path} {
    set predicted  [predicted $predicted_path]
    set simulated  [simulated [files::slurp $simulation_path proof] $simulation_path]
    set listed     [listed $pending_path]
    set tolerances [dict get [spec::proof $limits_path] tolerances]

    set result [compare $predicted $simulated $tolerances $listed]
    puts [join [dict get $result lines] \n]
    foreach failure [dict get $result failures] {
        puts stderr $failure
    }
    return [expr {[llength [dict get $result failures]] > 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5 || [lindex $::argv 0] ne "compare"} {
        puts stderr "usage: tclsh alavex/proof.tcl compare PREDICTED_CSV SIMULATION_OUTPUT PENDING PROOF_LIMITS"
        exit 1
    }
    if {[catch {proof::report {*}[lrange $::argv 1 end]} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
