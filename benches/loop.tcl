# ==============================================================================
# loop.tcl    CMFB loop bench with Tian's probe at the OTA input
# ==============================================================================

set loop_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loop_root alavex sizes.tcl]
source [file join $loop_root alavex kit.tcl]
source [file join $loop_root alavex parameters.tcl]

namespace eval loop {
    variable root $loop_root

    # --------------------------------------------------------------------------
    # Probe and figures
    # --------------------------------------------------------------------------
    variable sense           vcms
    variable gate            loop_gate
    variable probe           {vloop iloop}
    variable input           ota_pair
    variable measures        {gain_db phase_start_deg ugf_hz phase_deg ugf_last_hz phase_last_deg}
    variable states          {1 0}
    variable width_tolerance 0.01   ;# relative, as LVS compares sizes
    variable start_limit     45.0   ;# deg of |phase| at 0.1 Hz for negative feedback

    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # --------------------------------------------------------------------------
    # Cross-check
    # --------------------------------------------------------------------------
    variable agreement {ugf 0.10  pm_deg 3.0  gain_db 3.0}
    variable point {
        op_gm_input op_gds_reference op_gds_load op_gm_top op_gds_top
        op_gm_switch_p op_gds_switch_p op_gm_switch_n op_gmb_switch_n op_gds_switch_n
        op_gds_tail
    }
}

# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------
# Number with an optional scale suffix, in SI units
proc loop::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "loop: $text is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Lines with continuations joined
proc loop::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Nodes, model and parameters of an X line
proc loop::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set parameters [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key setting]} {
            dict set parameters [string tolower $key] $setting
        } else {
            lappend positional $word
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $positional 0 end-1] \
                model [lindex $positional end] parameters $parameters]
}

# ------------------------------------------------------------------------------
# Cut
# ------------------------------------------------------------------------------
# The gates of the OTA input on vcms (one device in the schematic, one per
# finger after extraction, on pieces vcms__* with "rc") move to loop_gate, and
# the probe goes between loop_gate and vcms inside lvds_tx.
proc loop::cut {text sizes} {
    variable sense
    variable gate
    variable probe
    variable input
    variable width_tolerance

    set lines [lines $text]
    set starts [lsearch -all -regexp $lines {(?i)^\s*\.subckt\s+lvds_tx\s}]
    if {[llength $starts] != 1} {
        error "loop: the netlist holds [llength $starts] subcircuits lvds_tx, not one"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp $lines {(?i)^\s*\.ends\M}]
    if {$end < 0} {
        error "loop: subcircuit lvds_tx has no .ends"
    }

    set body [join [lrange $lines $start $end] \n]
    foreach name [list $gate {*}$probe] {
        if {[regexp -nocase "(^|\\s)${name}(\\s|\$)" $body]} {
            error "loop: the netlist already uses the name $name"
        }
    }

    set piece "^${sense}(__\\S*)?$"
    set found {}
    set width 0.0
    set others 0
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^\s*x} $line]} {
            if {![regexp {^\s*[*.]} $line] && $sense in [lrange [regexp -all -inline {\S+} $line] 1 end]} {
                incr others
            }
            continue
        }
        set device [instance $line]
        set nodes [dict get $device nodes]
        set model [dict get $device model]
        if {$model in {sg13_hv_nmos sg13_hv_pmos} && [llength $nodes] == 4
            && [regexp $piece [lindex $nodes 1]]} {
            if {$model ne [dict get $sizes $input type]} {
                error "loop: [dict get $device name] on $sense is a $model, not the OTA input"
            }
            set parameters [dict get $device parameters]
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "loop: [dict get $device name] on $sense has no $key"
                }
            }
            set l [value [dict get $parameters l]]
            if {abs($l - [dict get $sizes $input l] * 1e-6) > 1e-12} {
                error "loop: [dict get $device name] on $sense has l = [dict get $parameters l], not that of the OTA input"
            }
            set count [expr {[dict exists $parameters m] ? [value [dict get $parameters m]] : 1}]
            set width [expr {$width + $count * [value [dict get $parameters w]]}]
            lset lines $index [join [lreplace [regexp -all -inline {\S+} $line] 2 2 $gate]]
            lappend found [dict get $device name]
        } elseif {$sense in $nodes} {
            incr others
        }
    }

    if {[llength $found] == 0} {
        error "loop: no OTA input gate on $sense"
    }
    set expected [expr {[sizes::total_w $sizes $input] * 1e-6}]
    if {abs($width - $expected) > $width_tolerance * $expected} {
        error "loop: the gates on $sense ([join $found {, }]) are [format %.4g [expr {$width * 1e6}]] um wide, not the OTA input's [format %g [sizes::total_w $sizes $input]] um"
    }
    if {$others == 0} {
        error "loop: no element is left on $sense for the probe"
    }

    lassign $probe voltage_source current_source
    set lines [linsert $lines $end \
        "$voltage_source $gate $sense dc 0 ac 0" \
        "$current_source 0 $sense dc 0 ac 0"]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc loop::margin {phase} {
    return [expr {180.0 + $phase}]
}

# One dict of measures per data state, in the order run
proc loop::parse {output} {
    variable measures
    variable states

    set results {}
    set current {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|^\s*meas\M.*\mfailed|\mop failed|\maborted|no convergence} $line]} {
            error "loop: ngspice reported: [string trim $line]"
        }
        if {[regexp {^loop_state = (\S+)$} $line -> state]} {
            if {$current ne ""} {
                lappend results $current
            }
            set current [dict create state $state]
            continue
        }
        if {![regexp {^(\w+)\s+=\s+(\S+)} $line -> name number] || $name ni $measures} {
            continue
        }
        if {$current eq ""} {
            error "loop: $name is printed before any data state"
        }
        if {[dict exists $current $name]} {
            error "loop: $name is printed twice in state [dict get $current state]"
        }
        if {![string is double -strict $number]} {
            error "loop: $name = $number is not a number"
        }
        dict set current $name $number
    }
    if {$current ne ""} {
        lappend results $current
    }

    set seen [lmap result $results {dict get $result state}]
    if {$seen ne $states} {
        error "loop: the output holds data states {$seen}, not {$states}"
    }
    foreach result $results {
        foreach name $measures {
            if {![dict exists $result $name]} {
                error "loop: $name is missing in state [dict get $result state]"
            }
        }
    }
    return $results
}

# Gain at 1 Hz, first unity-gain frequency, and the lesser margin of the first
# and the last crossing, so that a peak back above 0 dB is not missed. The
# closed-loop method reads a negative T at low frequency from the OTA's
# asymmetry, so it skips the check of the sign there.
proc loop::figures {result {sign_check 1}} {
    variable start_limit
    set start [dict get $result phase_start_deg]
    if {$sign_check && abs($start) > $start_limit} {
        error "loop: the phase at 0.1 Hz is $start deg, so the loop is not negative feedback"
    }
    set margin [expr {min([margin [dict get $result phase_deg]], [margin [dict get $result phase_last_deg]])}]
    return [dict create \
        gain_db [dict get $result gain_db] \
        ugf_mhz [expr {[dict get $result ugf_hz] / 1e6}] \
        pm_deg  $margin]
}

# ------------------------------------------------------------------------------
# Cross-check
# ------------------------------------------------------------------------------
# Operating-point values that loop_vref.sp prints, by name
proc loop::operating_point {output} {
    variable point
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(op_\w+)\s+=\s+(\S+)} $line -> name number]} {
            if {![string is double -strict $number] || $number <= 0} {
                error "loop: $name = $number is not a positive number"
            }
            dict set values $name $number
        }
    }
    foreach name $point {
        if {![dict exists $values $name]} {
            error "loop: $name is missing from the operating point"
        }
    }
    return $values
}

# Two-stage gain at low frequency: the OTA into its output conductances, then
# the top source into the output common mode. Each on switch cascodes the
# source below or above it. The PMOS switch has its bulk on its source, so only
# the NMOS switch's body transconductance counts.
proc loop::hand_gain_db {values} {
    dict with values {
        set first [expr {$op_gm_input / ($op_gds_reference + $op_gds_load)}]
        set up [expr {1.0 / $op_gds_switch_p + (1.0 + $op_gm_switch_p / $op_gds_switch_p) / $op_gds_top}]
        set down [expr {1.0 / $op_gds_switch_n
                        + (1.0 + ($op_gm_switch_n + $op_gmb_switch_n) / $op_gds_switch_n) / $op_gds_tail}]
        set second [expr {$op_gm_top * $up * $down / ($up + $down)}]
    }
    return [expr {20.0 * log10($first * $second)}]
}

# Disagreements of the probe's figures with the second method and the hand
# estimate, one line each
proc loop::compare {probe second hand_db} {
    variable agreement
    set misses {}
    set ugf_error [expr {[dict get $second ugf_mhz] / [dict get $probe ugf_mhz] - 1.0}]
    if {abs($ugf_error) > [dict get $agreement ugf]} {
        lappend misses [format "ugf %.4g MHz against %.4g MHz, %+.1f%%" \
            [dict get $second ugf_mhz] [dict get $probe ugf_mhz] [expr {100.0 * $ugf_error}]]
    }
    set pm_error [expr {[dict get $second pm_deg] - [dict get $probe pm_deg]}]
    if {abs($pm_error) > [dict get $agreement pm_deg]} {
        lappend misses [format "pm %.2f deg against %.2f deg, %+.2f deg" \
            [dict get $second pm_deg] [dict get $probe pm_deg] $pm_error]
    }
    set gain_error [expr {$hand_db - [dict get $probe gain_db]}]
    if {abs($gain_error) > [dict get $agreement gain_db]} {
        lappend misses [format "gain %.2f dB by hand against %.2f dB, %+.2f dB" \
            $hand_db [dict get $probe gain_db] $gain_error]
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


# Header of a run outside signoff, in the form signoff writes: the MOS, resistor
# and capacitor corners, temp, vdd and line
proc loop::header {path corner} {
    set models [kit::models]
    dict with corner {
        files::spit $path [join [list "* $mos line=$line" \
            ".lib [file join $models cornerMOShv.lib] mos_$mos" \
            ".lib [file join $models cornerRES.lib] res_$res" \
            ".lib [file join $models cornerCAP.lib] cap_$cap" \
            ".temp $temp" ".param vdd=$vdd" ".param line=$line"] \n]\n
    }
    return $path
}

# Runs the loop load and one control file on a netlist, with the bench
# parameters beside a sizes file, and returns the output. Every run takes the
# KLU solver, and only the solver comparison names another.
proc loop::simulate {header sizes_path netlist_text folder {control loop.sp} {solver klu}} {
    variable root
    set parameters [parameters::path $sizes_path]
    parameters::read $parameters
    files::spit [file join $folder loop_netlist.spice] $netlist_text
    files::spit [file join $folder loop_run.sp] [join [list \
        "* loop  lvds_tx CMFB loop, [file rootname $control]" \
        ".include [file normalize $header]" \
        ".include [file normalize $parameters]" \
        ".options $solver" \
        ".include loop_netlist.spice" \
        ".include [file join $root benches loop_load.sp]" \
        ".include [file join $root benches $control]" \
        ".end"] \n]\n
    kit::spiceinit $folder

    set failure [kit::ngspice $folder loop_run.sp loop_run.log]
    if {$failure ne ""} {
        error "loop: ngspice failed ($failure), see [file join $folder loop_run.log]"
    }
    return [files::slurp [file join $folder loop_run.log] loop]
}

proc loop::run {header netlist sizes_path folder {solver klu}} {
    set cut [cut [files::slurp $netlist loop] [sizes::read $sizes_path]]
    set output [simulate $header $sizes_path $cut $folder loop.sp $solver]
    return [lmap result [parse $output] {figures $result}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($name)]} {
                error "loop: $name is not set"
            }
        }
        set sizes_path [expr {[llength $::argv] > 0 ? [lindex $::argv 0] : "design/lvds_tx.sizes.tcl"}]
        set results [loop::run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $sizes_path $::env(SIGNOFF_DIR)]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach figures $results {
        dict for {name number} $figures {
            puts [format "%s = %.6g" $name $number]
        }
    }
}
