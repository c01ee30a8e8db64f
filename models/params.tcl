# ==============================================================================
# params.tcl    Behavioural model parameters from one sign-off run
# ==============================================================================

set params_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $params_root benches prbs.tcl]

namespace eval params {
    variable root $params_root

    # --------------------------------------------------------------------------
    # Sources in the run
    # --------------------------------------------------------------------------
    variable limits_path  signoff/lvds_tx.limits.toml
    variable corner       tt
    variable ring_row     ring_vcm_low
    variable loop_line    0

    # The Miller capacitor only scales the model's amplifier, whose
    # transconductance is set from it and the unity-gain frequency
    variable miller_cap   1e-12
    variable grid_step    2e-12
}

# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------
# Every value printed as "name = number" in a log, at least one, with the
# caller named in the error
proc params::printed {path name {owner params}} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" [files::slurp $path $owner]]
    if {$found eq {}} {
        error "$owner: $path prints no $name"
    }
    set values {}
    foreach {line value} $found {
        if {![serializer::number $value]} {
            error "$owner: garbled $name in $path: [string trim $line]"
        }
        lappend values $value
    }
    return $values
}

# A SPICE number with its scale suffix
proc params::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]
            || ![serializer::number $number]} {
        error "params: garbled SPICE number $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# The value of one element of a run's deck, by its name and nodes, given as a
# number or as one of the deck's parameters in braces
proc params::element {path name nodes} {
    set pattern "^[string map {. \\.} $name]\\s+[join $nodes {\s+}]\\s+(\\S+)\\s*\$"
    set found [regexp -all -inline -line -nocase $pattern [files::slurp $path params]]
    if {[llength $found] != 2} {
        error "params: $path holds [expr {[llength $found] / 2}] elements $name between $nodes, not one"
    }
    set value [lindex $found 1]
    if {[regexp {^\{([a-z_]+)\}$} $value -> parameter]} {
        return [deck_parameter $path $parameter]
    }
    return [spice_number $value]
}

# A parameter of a run's deck, from its first .param line
proc params::deck_parameter {path name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" [files::slurp $path params] -> value]
            || ![serializer::number $value]} {
        error "params: $path sets no $name"
    }
    return $value
}

proc params::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------
# Least squares of y against the columns of x and a constant, by the normal
# equations. Returns the constant first.
proc params::fit {points} {
    set size [expr {[llength [lindex $points 0]]}]
    if {[llength $points] < $size} {
        error "params: [llength $points] points can't fit $size coefficients"
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach point $points {
        set inputs [concat 1.0 [lrange $point 1 end]]
        set output [lindex $point 0]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + [lindex $inputs $row] * [lindex $inputs $column]}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + [lindex $inputs $row] * $output}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-30} {
            error "params: the fit is singular, the corners do not vary each input"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $result
}

# Complex numbers as {real imaginary}
proc params::inverse {z} {
    lassign $z real imaginary
    set size [expr {$real * $real + $imaginary * $imaginary}]
    if {$size == 0} {
        error "params: an impedance of zero has no admittance"
    }
    return [list [expr {$real / $size}] [expr {-$imaginary / $size}]]
}

proc params::minus {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# ------------------------------------------------------------------------------
# Switching
# ------------------------------------------------------------------------------
# Time at which a waveform first passes a level in a direction after a start
proc params::passing {times values start level direction} {
    set before {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set side [expr {$direction * ($value - $level)}]
        if {$before ne {} && [lindex $before 1] < 0 && $side >= 0} {
            lassign $before t0 s0
            return [expr {$t0 + ($time - $t0) * (-$s0) / ($side - $s0)}]
        }
        set before [list $time $side]
    }
    return {}
}

# The pins' and the far end's differential and common-mode voltages about
# every transition of data in the pattern, averaged on one grid of times from
# data's middle. The differential ones are turned to rise each time, and the
# common-mode ones are taken less their mean over the half UI before.
proc params::transitions {waves settings} {
    variable grid_step
    set times [dict get $waves time]
    set data  [dict get $waves v(data)]
    set ui    [expr {[dict get $settings ui_ns] * 1e-9}]
    set start [expr {[dict get $settings lead_bits] * $ui}]
    set end   [expr {([dict get $settings lead_bits] + [dict get $settings pattern_bits]) * $ui}]
    set middle [expr {0.5 * ([prbs::greatest $data] + [prbs::least $data])}]

    set columns [dict create]
    foreach p [dict get $waves v(outp)] n [dict get $waves v(outn)] fp [dict get $waves v(farp)] fn [dict get $waves v(farn)] {
        dict lappend columns near_differential [expr {$p - $n}]
        dict lappend columns far_differential [expr {$fp - $fn}]
        dict lappend columns near_common [expr {0.5 * ($p + $n)}]
        dict lappend columns far_common [expr {0.5 * ($fp + $fn)}]
    }

    set grid {}
    for {set time [expr {-0.1 * $ui}]} {$time <= 0.5 * $ui} {set time [expr {$time + $grid_step}]} {
        lappend grid $time
    }
    set sums [dict create]
    foreach name [dict keys $columns] {
        dict set sums $name [lrepeat [llength $grid] 0.0]
    }
    set count 0
    set previous {}
    foreach time $times level $data {
        set side [expr {$level > $middle}]
        if {$previous ne {} && $side != [lindex $previous 1] && $time > $start && $time < $end} {
            lassign $previous t0 - v0
            set crossing [expr {$t0 + ($time - $t0) * ($middle - $v0) / ($level - $v0)}]
            set sign [expr {$side ? 1.0 : -1.0}]
            set points [lmap offset $grid {expr {$crossing + $offset}}]
            dict for {name values} $columns {
                set samples [prbs::sample $times $values $points]
                if {[string match *common $name]} {
                    lassign [prbs::window $times $values [expr {$crossing - 0.5 * $ui}] $crossing] before_times before_values
                    set base [prbs::mean $before_times $before_values]
                    set samples [lmap value $samples {expr {$value - $base}}]
                } else {
                    set samples [lmap value $samples {expr {$sign * $value}}]
                }
                dict set sums $name [lmap sum [dict get $sums $name] value $samples {expr {$sum + $value}}]
            }
            incr count
        }
        set previous [list $time $side $level]
    }
    if {$count < 2} {
        error "params: the pattern holds $count transitions of data"
    }
    set result [dict create grid $grid count $count]
    dict for {name values} $sums {
        dict set result $name [lmap value $values {expr {$value / $count}}]
    }
    return $result
}

# Central differences on a grid of equal steps, one-sided at the ends
proc params::slope {grid values} {
    set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
    set last [expr {[llength $values] - 1}]
    set result {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [expr {max($index - 1, 0)}]
        set after [expr {min($index + 1, $last)}]
        lappend result [expr {([lindex $values $after] - [lindex $values $before]) / (($after - $before) * $step)}]
    }
    return $result
}

# The driver's differential output current about a transition, recovered
# from the averaged voltages through the bench's network: the pin and near
# capacitors, the near load and the driver's own resistance at the pins, and
# the far capacitors and load, which carry the line's current. It is given as
# a fraction of its settled value over the last tenth of the window.
proc params::driver_current {averages network} {
    dict with network {}
    set grid [dict get $averages grid]
    set near_v [dict get $averages near_differential]
    set far_v [dict get $averages far_differential]
    set current {}
    foreach v_n $near_v d_n [slope $grid $near_v] v_f $far_v d_f [slope $grid $far_v] {
        lappend current [expr {0.5 * $near * $d_n + (1.0 / $near_load + 1.0 / $driver) * $v_n \
            + 0.5 * $far * $d_f + $v_f / $far_load}]
    }
    set tail [lrange $current [expr {int(0.9 * [llength $current])}] end]
    set settled [mean $tail]
    if {$settled <= 0} {
        error "params: the recovered driver current does not settle in the new state"
    }
    return [lmap value $current {expr {$value / $settled}}]
}

# Common-mode charge that each transition draws from the pins: the least,
# after data's middle, of the charge that the pin, near and far capacitors
# hold below the common mode before, with the charge that the driver's own
# common-mode conductance has let in since
proc params::kick {averages network conductance} {
    dict with network {}
    set grid [dict get $averages grid]
    set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
    set leaked 0.0
    set least 0.0
    foreach time $grid v_n [dict get $averages near_common] v_f [dict get $averages far_common] {
        if {$time < 0} {
            continue
        }
        set leaked [expr {$leaked + $conductance * $v_n * $step}]
        set least [expr {min($least, 2.0 * $near * $v_n + 2.0 * $far * $v_f + $leaked)}]
    }
    return [expr {-$least}]
}

# The folder name of a run under its bench's folder, as signoff writes it:
# the corner, then each parameter of the place with its value, by name
proc params::run_name {corner place} {
    set words [list $corner]
    foreach name [lsort [dict keys $place]] {
        lappend words $name [dict get $place $name]
    }
    return [join $words _]
}

# The settings of a prbs run and its transitions averaged
proc params::averaged {folder} {
    set settings [prbs::settings [files::slurp [file join $folder run.log] params]]
    set waves [prbs::waveforms [files::slurp [file join $folder prbs.dat] params]]
    return [dict create folder $folder settings $settings averages [transitions $waves $settings]]
}

# The prbs bench's network about the driver, from a run's deck, with the
# model's pin capacitance and the driver's own differential resistance
proc params::bench_network {deck pin_cap driver} {
    set near_cap [element $deck cnearp {outp 0}]
    set far_cap [element $deck cfarp {farp 0}]
    if {[element $deck cnearn {outn 0}] != $near_cap || [element $deck cfarn {farn 0}] != $far_cap} {
        error "params: $deck loads the two lines unequally"
    }
    return [dict create \
        near      [expr {$near_cap + $pin_cap}] \
        far       $far_cap \
        near_load [element $deck rnear {outp outn}] \
        far_load  [element $deck rfar {farp farn}] \
        driver    $driver]
}

# Predriver delay, switch skew and edge of the recovered driver current. It
# turns in two steps, each pair of switches taking half of it. The delay runs
# from data's middle to the current's zero crossing and the skew from its
# -50% to its +50% point, and the edge is the width of each half's tanh,
# which passes -60% of its half ln 2 of the width before its middle.
proc params::switch_timing {averages network} {
    set current [driver_current $averages $network]
    set grid [dict get $averages grid]
    set points {}
    foreach level {-0.8 -0.5 0.0 0.5 0.8} {
        set found [passing $grid $current 0.0 $level 1]
        if {$found eq {}} {
            error "params: the recovered driver current does not pass [expr {round(100 * $level)}]% within half a UI"
        }
        lappend points $found
    }
    lassign $points least early delay late most
    set skew [expr {$late - $early}]
    set edge [expr {(($most - $least) - $skew) / log(4.0)}]
    if {$edge <= 0} {
        error "params: the recovered driver current's halves leave no edge of their own"
    }
    return [dict create delay $delay skew $skew edge $edge]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
proc params::derive {run} {
    variable root
    variable limits_path
    variable corner
    variable ring_row
    variable loop_line
    variable miller_cap

    set spec [file join $run spec]
    set values_path [file join $spec values.csv]
    set rows [prbs::values $values_path]
    set limits [spec::limits [file join $root $limits_path]]

    # Reference corner, edges of the ring rows, and the dc bench's load and
    # reference current
    set nominal [prbs::spec_corner $limits $limits_path $corner]
    set at [dict get [prbs::spec_row $limits $limits_path $ring_row] at]
    if {![dict exists $at ui_ns] || [llength [dict get $at ui_ns]] != 1 || ![dict exists $at tedge_ns]
            || [llength [dict get $at tedge_ns]] != 2} {
        error "params: the row $ring_row of $limits_path is not at one ui_ns and two tedge_ns"
    }
    set ui_ns [dict get $at ui_ns]
    lassign [lsort -real [dict get $at tedge_ns]] fast_edge slow_edge
    set vdd_nominal [dict get $nominal vdd]
    set temp_nominal [dict get $nominal temp]
    set dc_deck [file join $spec dc $corner run.sp]
    set load [element $dc_deck rload {outp outn}]
    set iref [expr {[deck_parameter $dc_deck ibias_ua] * 1e-6}]
    set vbias [mean [printed [file join $spec dc $corner run.log] vbias_v]]

    # Tail, sense resistance and common-mode dip over the corners
    set tail_points {}
    set sense_points {}
    set dip_points {}
    set fast_place [dict create tedge_ns $fast_edge ui_ns $ui_ns]
    foreach entry [dict get $limits corners] {
        set name [dict get $entry name]
        set dv [expr {[dict get $entry vdd] - $vdd_nominal}]
        set dt [expr {[dict get $entry temp] - $temp_nominal}]
        set vod [expr {1e-3 * [mean [prbs::pick $rows $values_path vod $name]]}]
        set zdiff [mean [prbs::pick $rows $values_path zdiff $name]]
        lappend tail_points [list [expr {log($vod * (1.0 / $load + 1.0 / $zdiff))}] $dv $dt]
        lappend sense_points [list [expr {log($zdiff)}] $dt]
        set dip [expr {[mean [prbs::pick $rows $values_path vcm $name]] \
            - [prbs::only [prbs::pick $rows $values_path $ring_row $name $fast_place] $values_path $ring_row]}]
        if {$dip <= 0} {
            error "params: $ring_row at $name lies above the static common mode"
        }
        lappend dip_points [list [expr {log($dip)}] $dv $dt]
    }
    lassign [fit $dip_points] - kick_vdd kick_temp
    lassign [fit $tail_points] tail_log tail_vdd tail_temp
    lassign [fit $sense_points] sense_log sense_temp
    set itail [expr {exp($tail_log)}]
    set zdiff [expr {exp($sense_log)}]

    # Static supply beyond the reference and the tail
    set isupply [expr {1e-3 * [mean [prbs::pick $rows $values_path isupply $corner]]}]
    set supply_rest [expr {($isupply - $iref - $itail) / $iref}]

    # Differential branch and pin capacitance from zdiff at 100 MHz and 1 GHz.
    # The pin capacitance is taken out of the 100 MHz admittance and the
    # branch found again, which settles within two of the three passes.
    set zdiff_log [file join $spec zdiff $corner run.log]
    set low  [list [mean [printed $zdiff_log zdiff_100m_real_ohm]] [mean [printed $zdiff_log zdiff_100m_imag_ohm]]]
    set high [list [mean [printed $zdiff_log zdiff_1g_real_ohm]] [mean [printed $zdiff_log zdiff_1g_imag_ohm]]]
    set omega_low [expr {2 * acos(-1) * 1e8}]
    set omega_high [expr {2 * acos(-1) * 1e9}]
    set pin_cap 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set admittance [minus [minus [inverse $low] [list [expr {1.0 / $zdiff}] 0.0]] [list 0.0 [expr {0.5 * $omega_low * $pin_cap}]]]
        lassign [inverse $admittance] branch_resistance reactance
        if {$reactance >= 0 || $branch_resistance <= 0} {
            error "params: zdiff at 100 MHz leaves no series RC branch beside the sense resistance"
        }
        set branch_cap [expr {-1.0 / ($omega_low * $reactance)}]
        set branch_high [inverse [list $branch_resistance [expr {-1.0 / ($omega_high * $branch_cap)}]]]
        set rest [minus [minus [inverse $high] [list [expr {1.0 / $zdiff}] 0.0]] $branch_high]
        set pin_cap [expr {2.0 * [lindex $rest 1] / $omega_high}]
        if {$pin_cap < 0} {
            error "params: zdiff at 1 GHz leaves no pin capacitance"
        }
    }

    # Common-mode loop, without the line
    set loop_log [file join $spec loop ${corner}_line_$loop_line command.log]
    set loop_gain [expr {pow(10.0, [mean [printed $loop_log gain_db]] / 20.0)}]
    set ugf [expr {1e6 * [mean [printed $loop_log ugf_mhz]]}]
    set zcm_low [mean [prbs::pick $rows $values_path zcm $corner]]
    set zcm_middle [mean [printed [file join $spec zcm $corner run.log] zcm_1m_ohm]]
    if {$zcm_middle <= $zcm_low} {
        error "params: zcm at 1 MHz, $zcm_middle ohm, does not rise above its $zcm_low ohm at 1 kHz"
    }
    set top_gm [expr {1e6 / ($ugf * sqrt($zcm_middle * $zcm_middle - $zcm_low * $zcm_low))}]
    set cm_resistance [expr {$zcm_low * (1.0 + $loop_gain)}]
    set ota_gain [expr {$loop_gain / ($top_gm * $cm_resistance)}]
    set ota_gm [expr {2 * acos(-1) * $ugf * $miller_cap}]

    # Predriver delay, switch skew and edge and the charges from the pattern
    # at both edges
    set fast [averaged [file join $spec prbs [run_name $corner $fast_place]]]
    set slow [averaged [file join $spec prbs [run_name $corner [dict create tedge_ns $slow_edge ui_ns $ui_ns]]]]
    set settings [dict get $fast settings]
    set averages [dict get $fast averages]
    set network [bench_network [file join [dict get $fast folder] run.sp] $pin_cap $zdiff]
    set timing [switch_timing $averages $network]

    # Common-mode charge at both input edges, as a straight line in the edge
    set conductance [expr {$top_gm + 4.0 / $branch_resistance}]
    set fast_kick [kick $averages $network $conductance]
    set slow_kick [kick [dict get $slow averages] $network $conductance]
    set kick_edge [expr {($slow_kick - $fast_kick) / (1e-9 * ($slow_edge - $fast_edge))}]
    set kick_charge [expr {$fast_kick - $kick_edge * 1e-9 * $fast_edge}]

    # Supply charge of each transition beyond the common-mode charge, which
    # the top source gives back from vdd
    set isupply_switching [expr {1e-3 * [prbs::only [prbs::pick $rows $values_path isupply_switching $corner $fast_place] \
        $values_path isupply_switching]}]
    set pattern_time [expr {[dict get $settings pattern_bits] * [dict get $settings ui_ns] * 1e-9}]
    set charge [expr {($isupply_switching - $isupply) * $pattern_time / [dict get $averages count] - $fast_kick}]
    if {$charge < 0} {
        error "params: the switching supply current gives less charge per transition than the common mode draws"
    }

    return [list \
        vdd_nominal       $vdd_nominal \
        temp_nominal      $temp_nominal \
        bias_resistance   [expr {$vbias / $iref}] \
        tail_ratio        [expr {$itail / $iref}] \
        tail_vdd_slope    $tail_vdd \
        tail_temp_slope   $tail_temp \
        supply_rest_ratio $supply_rest \
        switch_charge_cap [expr {$charge / $vdd_nominal}] \
        sense_resistance  [expr {0.5 * $zdiff}] \
        sense_temp_slope  $sense_temp \
        branch_resistance $branch_resistance \
        branch_cap        $branch_cap \
        pin_cap           $pin_cap \
        cm_resistance     $cm_resistance \
        top_gm            $top_gm \
        ota_gm            $ota_gm \
        ota_resistance    [expr {$ota_gain / $ota_gm}] \
        miller_cap        $miller_cap \
        predriver_delay   [dict get $timing delay] \
        switch_edge       [dict get $timing edge] \
        switch_skew       [dict get $timing skew] \
        kick_charge       $kick_charge \
        kick_edge_slope   $kick_edge \
        kick_vdd_slope    $kick_vdd \
        kick_temp_slope   $kick_temp]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
proc params::netlist {parameters run_name} {
    set rule [string repeat = 78]
    set lines [list \
        "* Generated by models/params.tcl from $run_name, do not edit" \
        "* $rule" \
        "* lvds_tx.spice    Behavioural model of lvds_tx with its parameters" \
        "* $rule" \
        "* Load build/models/lvds_tx.osdi (make model) before this netlist, with" \
        "* pre_osdi in a control block or osdi in .spiceinit." \
        "" \
        ".subckt lvds_tx vdd vss inp inn ibias vref outp outn" \
        "Nmodel vdd vss inp inn ibias vref outp outn vcms lvds_tx_model" \
        ".model lvds_tx_model lvds_tx_va"]
    foreach {name value} $parameters {
        lappend lines [format "+ %-18s = %.6g" $name $value]
    }
    lappend lines ".ends lvds_tx"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh models/params.tcl RUN_FOLDER RUN_NAME OUTPUT"
        exit 2
    }
    lassign $argv run run_name output
    if {[catch {files::spit $output [params::netlist [params::derive $run] $run_name]} message]} {
        puts stderr $message
        exit 1
    }
}
