# ==============================================================================
# cmfb.tcl    CMFB amplifier and Miller compensation from the loop model
# ==============================================================================

set cmfb_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cmfb_root alavex predict.tcl]

namespace eval cmfb {
    variable pair_fingers {2 4 6 8}
    variable tail_fingers {2 4 6 8}
    variable load_fingers 2
    variable units_most   50
}

# ------------------------------------------------------------------------------
# Loop figures over corners
# ------------------------------------------------------------------------------
# The limits corners as points at both line values
proc cmfb::corner_points {} {
    set points {}
    foreach corner $engine::corners {
        foreach line [lines] {
            lappend points [dict merge $corner [dict create line $line id "[dict get $corner name] line $line"]]
        }
    }
    return $points
}

# The targets give the load that these steps see. With the load inside the
# loop, the pins carry the 100 ohm and at line 1 the line. With open pins
# they carry their own capacitance only, while the operating point stays that
# of the terminated driver.
proc cmfb::lines {} {
    return [expr {[engine::target loop_load] eq "terminated" ? {0 1} : {0}}]
}

proc cmfb::network {sizes point} {
    set op [predict::operating $sizes $point]
    set elements [predict::elements $sizes $point $op 1]
    if {[engine::target loop_load] eq "terminated"} {
        lappend elements {*}[predict::load_elements [dict get $point line]]
    }
    return $elements
}

proc cmfb::gain {sizes point} {
    set elements [network $sizes $point]
    return [dict create gain_db [expr {20.0 * log10([model::magnitude [predict::return_ratio $elements 1.0]])}]]
}

proc cmfb::loop {sizes point} {
    return [predict::loop_figures [network $sizes $point]]
}

# The least of a figure over points, with the point that gives it
proc cmfb::least {sizes points figure} {
    set command [expr {$figure eq "gain_db" ? "gain" : "loop"}]
    set records [lmap point $points {
        list [dict get [$command $sizes $point] $figure] [dict get $point id]
    }]
    return [engine::worst $records]
}

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------
# The PMOS load is two fingers a side of the narrowest characterised width,
# the fewest that an ABBA array can centre, at the top's length and current
# density, which sets the OTA's current. The tail mirrors the bias diode at
# its length, in the even finger count, split in two halves about the mirror,
# whose current at tt comes nearest twice the load's.
proc cmfb::amplifier {sizes itail} {
    variable tail_fingers
    variable load_fingers
    set top   [dict get $sizes top]
    set diode [dict get $sizes bias_diode]
    set density [expr {$itail / [engine::width $top]}]
    set load_w [lindex [lsort -real [engine::widths sg13_hv_pmos]] 0]
    set half [expr {$load_fingers * $load_w * $density}]
    set load [dict create type sg13_hv_pmos finger_w $load_w l [dict get $top l] fingers $load_fingers]

    set typical [engine::corner tt]
    set vgs [dict get [engine::diode sg13_hv_nmos $typical $diode [expr {[engine::target ibias_ua] * 1e-6}]] vgs]
    set best {}
    foreach finger_w [engine::widths sg13_hv_nmos] {
        foreach fingers $tail_fingers {
            set current [expr {[dict get [engine::mos sg13_hv_nmos $typical $finger_w [dict get $diode l] 0 0.4 vgs $vgs] id_w] * $finger_w * $fingers}]
            set miss [expr {abs($current / (2.0 * $half) - 1.0)}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss $finger_w $fingers $current]
            }
        }
    }
    lassign $best miss finger_w fingers current
    engine::note [format "ota load  %d x %s um by %s um a side at the top's %.2f uA/um; ota tail %d x %s um by %s um in two halves, %.2f uA at tt (%.1f%% from twice the load)" \
        $load_fingers $load_w [dict get $top l] [expr {$density * 1e6}] $fingers $finger_w [dict get $diode l] [expr {$current * 1e6}] [expr {100.0 * $miss}]]
    return [dict create \
        ota_load $load \
        ota_tail [dict create type sg13_hv_nmos finger_w $finger_w l [dict get $diode l] fingers $fingers]]
}

# Each side of the pair is drawn in ABBA pairs, so it has an even count of
# two or more.
#
# The input pair in the widest fingers, at the least area that keeps gm/ID at
# pair_gm_id or above at every corner, the OTA tail in saturation under it at
# vref, and the loop gain at 1 Hz at the row plus its margin
proc cmfb::pair {sizes} {
    variable pair_fingers
    set finger_w [engine::widest sg13_hv_nmos]
    set wanted [expr {[engine::limit loop_gain min] + [dict get [engine::target margin] loop_gain]}]
    set points [corner_points]
    set best {}
    set nearest {}
    foreach l [engine::lengths sg13_hv_nmos] {
        foreach fingers $pair_fingers {
            set trial [dict replace $sizes ota_pair [dict create type sg13_hv_nmos finger_w $finger_w l $l fingers $fingers]]
            if {[catch {pair_figures $trial} figures]} {
                continue
            }
            lassign $figures gm_id headroom where
            if {$gm_id < [engine::rule pair_gm_id] || $headroom < 0} {
                continue
            }
            set area [expr {$fingers * $finger_w * $l}]
            if {$best ne "" && $area >= [lindex $best 0]} {
                continue
            }
            lassign [least $trial $points gain_db] gain corner
            if {$nearest eq "" || $gain > [lindex $nearest 0]} {
                set nearest [list $gain $corner $fingers $l]
            }
            if {$gain < $wanted} {
                continue
            }
            set best [list $area $fingers $l $gain $corner $gm_id]
        }
    }
    if {$best eq ""} {
        if {$nearest eq ""} {
            error "engine: ota pair: no characterised length and finger count keeps gm/ID at [engine::rule pair_gm_id] with the OTA tail in saturation"
        }
        lassign $nearest gain corner fingers l
        error "engine: ota pair: no characterised length and finger count reaches $wanted dB of loop gain\
            (nearest: $fingers x $finger_w um by $l um, [format %.1f $gain] dB at $corner)"
    }
    lassign $best area fingers l gain corner gm_id
    engine::note [format "ota pair  %d x %s um by %s um; least gm/ID %.1f; least loop gain %.1f dB at %s" \
        $fingers $finger_w $l $gm_id $gain $corner]
    return [dict create type sg13_hv_nmos finger_w $finger_w l $l fingers $fingers]
}

# The pair's least gm/ID and the OTA tail's least headroom over the corners
proc cmfb::pair_figures {sizes} {
    set records {}
    set gm_id 1e9
    foreach corner $engine::corners {
        set process [dict create process [dict get $corner process] temp [dict get $corner temp]]
        set vgs [dict get [engine::diode sg13_hv_nmos $process [dict get $sizes bias_diode] [expr {[engine::target ibias_ua] * 1e-6}]] vgs]
        set vdd [dict get $corner vdd]
        set ota [predict::ota_bias $sizes $process $vdd $vgs [expr {$vdd - 1.0}]]
        set gm_id [expr {min($gm_id, [dict get $ota reference gm] / [dict get $ota half])}]
        set tail [dict get $sizes ota_tail]
        set point [engine::mos sg13_hv_nmos $process [dict get $tail finger_w] [dict get $tail l] 0 [dict get $ota otail] vgs $vgs]
        lappend records [list [expr {[dict get $ota otail] - [dict get $point vdsat] - [engine::rule saturation_v]}] [dict get $corner name]]
    }
    lassign [engine::worst $records] headroom where
    return [list $gm_id $headroom $where]
}

# ------------------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------------------
# The fewest Miller units that keep the phase margin at the row plus its
# margin at the last line value, ss, 3.6 V, -40 C with each passive corner
# there, and at every limits corner and line value
proc cmfb::compensation {sizes} {
    variable units_most
    set side [engine::rule miller_unit_um]
    set wanted [expr {[engine::limit phase_margin min] + [dict get [engine::target margin] phase_margin]}]
    set sizing {}
    foreach corner $engine::corners {
        if {[dict get $corner process] eq "ss" && [dict get $corner vdd] == 3.6 && [dict get $corner temp] == -40} {
            set line [lindex [lines] end]
            foreach passive {wcs bcs} {
                lappend sizing [dict merge $corner [dict create line $line res $passive cap $passive \
                    id "ss, 3.6 V, -40 C, line $line, $passive"]]
            }
        }
    }
    if {[llength $sizing] == 0} {
        error "engine: compensation: the limits have no corner at ss, 3.6 V, -40 C"
    }
    # The fewest units that meet the sizing points, found by doubling and
    # halving, then one more unit at a time until every corner meets it too
    set low 0
    set high 1
    while {![meets $sizes $side $high $sizing $wanted]} {
        set low $high
        set high [expr {min(2 * $high, $units_most)}]
        if {$low == $units_most} {
            lassign [least [with_units $sizes $side $units_most] $sizing pm_deg] margin where
            error "engine: compensation: $units_most Miller units leave [format %.1f $margin] deg at $where, below $wanted deg"
        }
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[meets $sizes $side $middle $sizing $wanted]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set points [concat $sizing [corner_points]]
    for {set units $high} {$units <= $units_most} {incr units} {
        set trial [with_units $sizes $side $units]
        lassign [least $trial $points pm_deg] margin where
        if {$margin >= $wanted} {
            break
        }
    }
    if {$margin < $wanted} {
        error "engine: compensation: $units_most Miller units leave [format %.1f $margin] deg at $where, below $wanted deg"
    }

    # cc_tenth must still fail the phase margin row, and the right-half-plane
    # zero must lie far enough above the loop to need no nulling resistor
    set tenth [expr {$side / sqrt(10.0)}]
    set faulted [dict replace $trial miller [dict create type cap_cmim w $tenth l $tenth units $units]]
    lassign [least $faulted $sizing pm_deg] fault_margin fault_where
    if {$fault_margin >= [engine::limit phase_margin min]} {
        error "engine: compensation: with a tenth of Cc the phase margin stays at [format %.1f $fault_margin] deg at $fault_where"
    }
    set zero [zero $trial [lindex $sizing 0]]
    set fastest [engine::worst [lmap point $points {
        list [expr {-[dict get [loop $trial $point] ugf_mhz]}] [dict get $point id]
    }]]
    engine::note [format "miller    %d units of %s um; least phase margin %.1f deg at %s; %.1f deg with a tenth of Cc at %s" \
        $units $side $margin $where $fault_margin $fault_where]
    engine::note $zero
    return [dict create entry [dict create type cap_cmim w $side l $side units $units] \
        ugf_mhz [expr {-[lindex $fastest 0]}] fastest [lindex $fastest 1]]
}

proc cmfb::with_units {sizes side units} {
    return [dict replace $sizes miller [dict create type cap_cmim w $side l $side units $units]]
}

proc cmfb::meets {sizes side units points wanted} {
    return [expr {[lindex [least [with_units $sizes $side $units] $points pm_deg] 0] >= $wanted}]
}

# The zero of the Miller capacitor lies at gm_top / Cc. A nulling resistor of
# 1/gm_top would remove it, and is left out where the zero lies above
# zero_ratio times the unity-gain frequency.
proc cmfb::zero {sizes point} {
    set op [predict::operating $sizes $point]
    set corner [dict create process [dict get $point process] temp [dict get $point temp]]
    set top [predict::device $sizes top $corner 0 [expr {[dict get $point vdd] - [dict get $op ptop]}] \
        vgs [expr {[dict get $point vdd] - [dict get $op vcmfb]}]]
    set miller [dict get $sizes miller]
    set cc [expr {[dict get $miller units] * [tables::cmim $engine::directory [dict create corner [dict get $point cap] \
        temp [dict get $point temp] w [dict get $miller w] l [dict get $miller l]]]}]
    set frequency [expr {[dict get $top gm] / (2.0 * acos(-1) * $cc)}]
    set ugf [dict get [loop $sizes $point] ugf_mhz]
    if {$frequency < [engine::rule zero_ratio] * $ugf * 1e6} {
        error "engine: compensation: the Miller zero at [format %.0f [expr {$frequency / 1e6}]] MHz lies within\
            [engine::rule zero_ratio] times the [format %.1f $ugf] MHz loop, and the layout draws no nulling resistor"
    }
    return [format "nulling   1/gm_top is %.1f ohm, left out: the zero at %.0f MHz is %.0f times the %.1f MHz loop at %s" \
        [expr {1.0 / [dict get $top gm]}] [expr {$frequency / 1e6}] [expr {$frequency / ($ugf * 1e6)}] $ugf [dict get $point id]]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# The pair is chosen with one Miller unit in place, since the loop gain at
# 1 Hz does not depend on Cc
proc cmfb::size {result} {
    set sizes [dict get $result sizes]
    set sizes [dict merge $sizes [amplifier $sizes [dict get $result itail]]]
    set side [engine::rule miller_unit_um]
    dict set sizes miller [dict create type cap_cmim w $side l $side units 1]
    dict set sizes ota_pair [pair $sizes]
    set compensation [compensation $sizes]
    dict set sizes miller [dict get $compensation entry]
    set typical [engine::corner tt]
    set vgs [dict get [engine::diode sg13_hv_nmos $typical [dict get $sizes bias_diode] [expr {[engine::target ibias_ua] * 1e-6}]] vgs]
    set ota [predict::ota_bias $sizes $typical [dict get $typical vdd] $vgs [expr {[dict get $typical vdd] - 1.0}]]
    engine::input_pole [dict get $result rs] $sizes [dict get $ota half] \
        [dict get $compensation ugf_mhz] [dict get $compensation fastest]

    set ordered [dict create]
    foreach name {bias_diode tail top switch_p switch_n ota_tail ota_pair ota_load sense miller
        pre_first_n pre_first_p pre_pgate_n pre_pgate_p pre_ngate_n pre_ngate_p} {
        dict set ordered $name [sizes::check $name [dict get $sizes $name]]
    }
    set errors [sizes::drawable $ordered]
    if {[llength $errors] > 0} {
        error "engine: [join $errors "; "]"
    }
    return [dict replace $result sizes $ordered notes $engine::notes]
}
