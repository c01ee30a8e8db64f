# ==============================================================================
# engine.tcl    Output stage, switch and predriver sizes from the tables
# ==============================================================================

set engine_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $engine_root alavex spec.tcl]
source [file join $engine_root alavex tables.tcl]
source [file join $engine_root alavex kit.tcl]
source [file join $engine_root alavex sizes.tcl]

namespace eval engine {

    # --------------------------------------------------------------------------
    # Devices and kit
    # --------------------------------------------------------------------------
    variable minimum_l  {sg13_hv_nmos 0.45  sg13_hv_pmos 0.4}
    variable grid       0.005
    variable diode_fingers {1 2 3 4}

    # Mismatch parameters read from the kit, by device
    variable mismatch_names {
        sg13_hv_nmos  {vt sg13g2_hv_nmos_delvto_mm  beta sg13g2_hv_nmos_factuo_mm  length sg13g2_hv_nmos_dl_mm}
        sg13_hv_pmos  {vt sg13g2_hv_pmos_delvto_mm  beta sg13g2_hv_pmos_factuo_mm  length sg13g2_hv_pmos_dl_mm}
    }

    # Set by each sizing run
    variable design
    variable directory
    variable corners
    variable notes
    variable looked
}

# ------------------------------------------------------------------------------
# Corners and lookups
# ------------------------------------------------------------------------------
# The limits corners, each with its MOS process and temperature, its supply
# and its passive corners
proc engine::corners {limits} {
    return [lmap corner [dict get $limits corners] {
        dict create name [dict get $corner name] process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] \
            res [dict get $corner res] cap [dict get $corner cap]
    }]
}

proc engine::corner {name} {
    variable corners
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "engine: no limits corner $name"
}

# Lookups repeat across the corners that share a process and temperature, so
# each is kept
proc engine::mos {device corner finger_w l vsb vds key value} {
    variable directory
    variable looked
    set request [dict create device $device \
        process [dict get $corner process] temp [dict get $corner temp] \
        finger_w $finger_w l $l vsb $vsb vds $vds $key $value]
    if {![dict exists $looked $request]} {
        dict set looked $request [tables::mos $directory $request]
    }
    return [dict get $looked $request]
}

# Lexical order of two lists of numbers
proc engine::before {one other} {
    foreach a $one b $other {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

# Characterised finger widths and lengths of a device, from the tables of the
# first corner
proc engine::widths {device} {
    variable directory
    variable corners
    set corner [lindex $corners 0]
    return [dict keys [tables::widths $directory $device [dict get $corner process] [dict get $corner temp]]]
}

# Sources and switches are drawn in the widest characterised fingers, which
# keeps their arrays short and the share of finger ends small
proc engine::widest {device} {
    return [tcl::mathfunc::max {*}[widths $device]]
}

proc engine::lengths {device} {
    variable directory
    variable corners
    set corner [lindex $corners 0]
    set width [lindex [widths $device] 0]
    set table [tables::mos_table $directory $device [dict get $corner process] [dict get $corner temp] $width]
    return [dict get $table axis l]
}

proc engine::rule {name} {
    variable design
    return [dict get $design targets rules $name]
}

proc engine::target {name} {
    variable design
    return [dict get $design targets $name]
}

# A row's limit, by row name and side
proc engine::limit {name side} {
    variable design
    foreach row [dict get $design limits rows] {
        if {[dict get $row name] eq $name} {
            if {![dict exists $row $side]} {
                error "engine: row $name has no $side"
            }
            return [dict get $row $side]
        }
    }
    error "engine: the limits have no row $name"
}

# The least of a list of {slack corner ...} records. Ties go to the corner
# first in name order, so that the order of the corners never decides.
proc engine::worst {records} {
    return [lindex [lsort -real -index 0 [lsort -dictionary -index 1 $records]] 0]
}

proc engine::note {text} {
    variable notes
    lappend notes $text
}

proc engine::on_grid {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# ------------------------------------------------------------------------------
# Headroom paths
# ------------------------------------------------------------------------------
# The pins at the common-mode ends of the vcm row, with the largest Vod of
# the vod row, halved by the far-end load when the line is on
proc engine::low_pin {line} {
    return [expr {[limit vcm min] - [limit vod max] / 1000.0 / (2.0 * (1 + $line))}]
}

proc engine::high_pin {line} {
    return [expr {[limit vcm max] + [limit vod max] / 1000.0 / (2.0 * (1 + $line))}]
}

proc engine::upper_path {corner line} {
    return [expr {[dict get $corner vdd] - [high_pin $line]}]
}

# ------------------------------------------------------------------------------
# Sense resistors
# ------------------------------------------------------------------------------
# 2 Rs in parallel with the load takes the fraction load / (load + 2 Rs) of
# the tail current past the load
proc engine::sense {} {
    variable directory
    variable corners
    set load  [target load_ohm]
    set error [expr {[rule sense_error_pct] / 100.0}]
    set w     [rule sense_w_um]
    set rs    [expr {$load * (1.0 / $error - 1.0) / 2.0}]

    set table [tables::passive $directory typ 27]
    dict with table {
        set l [on_grid [expr {($rs - 2.0 * $rhigh_head_ohm_um / $w) * ($w - $rhigh_narrowing_um) / $rhigh_sheet_ohm}]]
    }

    set records {}
    foreach corner $corners {
        set r [tables::rhigh $directory [dict create corner [dict get $corner res] temp [dict get $corner temp] w $w l $l]]
        set lost [expr {100.0 * $load / ($load + 2.0 * $r)}]
        lappend records [list [expr {[rule sense_error_max_pct] - $lost}] [dict get $corner name] $lost $r]
    }
    lassign [worst $records] slack name lost r
    if {$slack < 0} {
        error "engine: sense: 2 Rs takes [format %.2f $lost]% of the tail current at $name, above [rule sense_error_max_pct]%"
    }
    set typical [tables::rhigh $directory [dict create corner typ temp 27 w $w l $l]]
    note [format "sense     Rs %.0f ohm at typ, 27 C, l %s um; most current lost %.2f%% at %s" $typical $l $lost $name]
    return [dict create entry [dict create type rhigh w $w l $l] rs $typical]
}

# ------------------------------------------------------------------------------
# Pelgrom spread
# ------------------------------------------------------------------------------
proc engine::mismatch {device} {
    variable mismatch_names
    set path [file join [kit::models] sg13g2_moshv_mismatch.lib]
    if {[catch {open $path r} channel]} {
        error "engine: cannot read the kit's mismatch parameters in $path"
    }
    set text [read $channel]
    close $channel
    set values {}
    dict for {key name} [dict get $mismatch_names $device] {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            error "engine: $path has no $name"
        }
        dict set values $key $value
    }
    return $values
}

# Relative sigma of the current of a device of fingers of finger_w by l, at
# its gm/ID. Each finger draws its own threshold, factor and length, as the
# extracted netlist has one device per finger.
proc engine::sigma {device gm_id finger_w l fingers} {
    set mismatch [mismatch $device]
    set area [expr {$finger_w * $l}]
    set vt   [expr {[dict get $mismatch vt] / sqrt($area)}]
    set beta [expr {[dict get $mismatch beta] / sqrt($area)}]
    set length [expr {[dict get $mismatch length] * 1e6 / $l}]
    return [expr {sqrt(($gm_id * $vt) ** 2 + $beta ** 2 + $length ** 2) / sqrt($fingers)}]
}

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------
proc engine::width {entry} {
    return [expr {[dict get $entry finger_w] * [dict get $entry fingers]}]
}

# A drop across an on switch that carries a current, by halving
proc engine::drop {device corner entry current gate_of} {
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 30} {incr step} {
        set drop [expr {0.5 * ($low + $high)}]
        lassign [{*}$gate_of $drop] vgs vsb
        set point [mos $device $corner [dict get $entry finger_w] [dict get $entry l] $vsb $drop vgs $vgs]
        if {[dict get $point id_w] * [width $entry] > $current} {
            set high $drop
        } else {
            set low $drop
        }
    }
    return $drop
}

proc engine::nmos_gate_at {vdd low drop} {
    set nbot [expr {$low - $drop}]
    return [list [expr {$vdd - $nbot}] $nbot]
}

proc engine::pmos_gate_at {high drop} {
    return [list [expr {$high + $drop}] 0]
}

# A diode-connected device at a current, with its drain on its gate
proc engine::diode {device corner entry current} {
    set density [expr {$current / [width $entry]}]
    set vgs 1.0
    for {set step 0} {$step < 4} {incr step} {
        set point [mos $device $corner [dict get $entry finger_w] [dict get $entry l] 0 $vgs id_w $density]
        set vgs [dict get $point vgs]
    }
    return $point
}

# ------------------------------------------------------------------------------
# Tail and bias diode
# ------------------------------------------------------------------------------
# The tail's finger count and current at tt, with the tail at its own vds.
# The nearest count is raised to the next that centres the diode in the row.
proc engine::mirror {itail finger_w l diode density tail_vds} {
    set corner [corner tt]
    set entry [dict create finger_w $finger_w l $l fingers $diode]
    set vgs [dict get [diode sg13_hv_nmos $corner $entry [expr {$density * [width $entry]}]] vgs]
    set tail_density [dict get [mos sg13_hv_nmos $corner $finger_w $l 0 $tail_vds vgs $vgs] id_w]
    set nearest [expr {max(1, int(round($itail / ($tail_density * $finger_w))))}]
    set fingers [sizes::centred mirror $nearest $diode]
    return [list $fingers [expr {$fingers * $finger_w * $tail_density}] $vgs $nearest]
}

# One candidate: the worst headroom slack with its corner, the largest gds/ID
# and the largest gm/ID over the corners. vdsat is read at the least vds that
# the source is allowed, gds/ID and gm/ID where it sits at the typical common
# mode.
proc engine::source_figures {device finger_w l density budget_of vds_of operating_of} {
    variable corners
    set records {}
    set gds_id 0.0
    set gm_id 0.0
    foreach corner $corners {
        set budget [{*}$budget_of $corner]
        set point [mos $device $corner $finger_w $l 0 [{*}$vds_of $corner] id_w $density]
        lappend records [list [expr {$budget - [dict get $point vdsat]}] [dict get $corner name]]
        set point [mos $device $corner $finger_w $l 0 [{*}$operating_of $corner] id_w $density]
        set gds_id [expr {max($gds_id, [dict get $point gds_id])}]
        set gm_id  [expr {max($gm_id, [dict get $point gm_id])}]
    }
    return [list {*}[worst $records] $gds_id $gm_id]
}

proc engine::tail_budget {corner} {
    return [expr {[rule tail_share] * [low_pin 0]}]
}

proc engine::tail_vds {corner} {
    return [expr {[rule tail_share] * [low_pin 0] + [rule saturation_v]}]
}

proc engine::tail_operating {corner} {
    return [vref_low]
}

# The largest overdrive that fits the tail's share of the lower path at the
# worst corner, with the Early voltage and the mirror spread met, at the
# least gate area
proc engine::tail {itail switch_drop} {
    set ibias   [expr {[target ibias_ua] * 1e-6}]
    set vod     [target vod_mv]
    set allowed [dict get [target margin] vod_mc]
    variable diode_fingers

    set best {}
    set nearest {}
    foreach l [lengths sg13_hv_nmos] {
        foreach finger_w [widest sg13_hv_nmos] {
            foreach diode $diode_fingers {
                set density [expr {$ibias / ($diode * $finger_w)}]
                if {[catch {source_figures sg13_hv_nmos $finger_w $l $density engine::tail_budget engine::tail_vds engine::tail_operating} figures]} {
                    continue
                }
                lassign $figures slack name gds_id gm_id
                if {$nearest eq "" || $slack > [lindex $nearest 0]} {
                    set nearest [list $slack $name $finger_w $l]
                }
                if {$slack < 0 || $gds_id > 1.0 / [rule early_v]} {
                    continue
                }
                set tail_vds [expr {[vref_low] - $switch_drop}]
                lassign [mirror $itail $finger_w $l $diode $density $tail_vds] fingers current vgs nearest
                set sigma [expr {hypot([sigma sg13_hv_nmos $gm_id $finger_w $l $fingers], [sigma sg13_hv_nmos $gm_id $finger_w $l $diode])}]
                if {3.0 * $sigma * $vod > $allowed} {
                    continue
                }
                set area [expr {($fingers + $diode) * $finger_w * $l}]
                set candidate [list $area [expr {-$finger_w}] $diode $finger_w $l $fingers $current $name $slack $gds_id $sigma $vgs $nearest]
                if {$best eq "" || [before [lrange $candidate 0 2] [lrange $best 0 2]]} {
                    set best $candidate
                }
            }
        }
    }
    if {$best eq ""} {
        if {$nearest eq ""} {
            error "engine: tail: no characterised finger width and length has a table at every corner"
        }
        lassign $nearest slack name finger_w l
        error "engine: tail: no characterised finger width and length fits [format %.3f [tail_budget {}]] V of vdsat\
            with the Early voltage and mirror spread met (nearest: $finger_w um by $l um, [format %.3f [expr {-$slack}]] V over at $name)"
    }
    lassign $best area - diode finger_w l fingers current name slack gds_id sigma vgs nearest
    if {$nearest != $fingers} {
        note [format "centroid  %d tail fingers would leave an even row with %d diode finger(s), %d taken" $nearest $diode $fingers]
    }
    note [format "tail      %d x %s um by %s um, diode %d x %s um by %s um; itail %.4f mA at tt; worst headroom %s (%.3f V left); 3 sigma Vod %.1f mV" \
        $fingers $finger_w $l $diode $finger_w $l [expr {$current * 1e3}] $name $slack [expr {3.0 * $sigma * $vod}]]
    return [dict create \
        bias_diode [dict create type sg13_hv_nmos finger_w $finger_w l $l fingers $diode] \
        tail       [dict create type sg13_hv_nmos finger_w $finger_w l $l fingers $fingers] \
        itail $current worst $name]
}

# The low pin at the typical common mode, where the tail sits at tt
proc engine::vref_low {} {
    return [expr {[target vref_v] - [target vod_mv] / 2000.0}]
}

# ------------------------------------------------------------------------------
# Top source
# ------------------------------------------------------------------------------
proc engine::top_budget {corner} {
    return [expr {[rule top_share] * [upper_path $corner 0]}]
}

proc engine::top_vds {corner} {
    return [expr {[rule top_share] * [upper_path $corner 0] + [rule saturation_v]}]
}

proc engine::top_operating {corner} {
    return [expr {[dict get $corner vdd] - [target vref_v] - [target vod_mv] / 2000.0}]
}

# The fewest fingers that fit the top's share of the upper path at every
# corner, for each finger width and length, and of those the least gate area
proc engine::top {itail} {
    set best {}
    set nearest {}
    foreach l [lengths sg13_hv_pmos] {
        foreach finger_w [widest sg13_hv_pmos] {
            set low 1
            set high 400
            set fits {}
            if {[catch {top_fit $itail $finger_w $l $high} figures]} {
                continue
            }
            if {[lindex $figures 0] < 0} {
                if {$nearest eq "" || [lindex $figures 0] > [lindex $nearest 0]} {
                    set nearest [list [lindex $figures 0] [lindex $figures 1] $finger_w $l]
                }
                continue
            }
            set fits [list $high {*}$figures]
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {![catch {top_fit $itail $finger_w $l $middle} figures] && [lindex $figures 0] >= 0} {
                    set high $middle
                    set fits [list $middle {*}$figures]
                } else {
                    set low $middle
                }
            }
            lassign $fits fingers slack name gds_id
            if {$gds_id > 1.0 / [rule early_v]} {
                continue
            }
            set candidate [list [expr {$fingers * $finger_w * $l}] [expr {-$finger_w}] $finger_w $l $fingers $name $slack]
            if {$best eq "" || [before [lrange $candidate 0 1] [lrange $best 0 1]]} {
                set best $candidate
            }
        }
    }
    if {$best eq ""} {
        if {$nearest eq ""} {
            error "engine: top: no characterised finger width and length has a table at every corner"
        }
        lassign $nearest slack name finger_w l
        error "engine: top: no characterised finger width and length fits the top's share of the upper path\
            (nearest: $finger_w um by $l um with 400 fingers, [format %.3f [expr {-$slack}]] V over at $name)"
    }
    lassign $best area - finger_w l fingers name slack
    note [format "top       %d x %s um by %s um; worst headroom %s (%.3f V left)" $fingers $finger_w $l $name $slack]
    return [dict create top [dict create type sg13_hv_pmos finger_w $finger_w l $l fingers $fingers] worst $name]
}

proc engine::top_fit {itail finger_w l fingers} {
    set density [expr {$itail / ($fingers * $finger_w)}]
    return [source_figures sg13_hv_pmos $finger_w $l $density engine::top_budget engine::top_vds engine::top_operating]
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# The drop that an on switch may take: what the source leaves of the path,
# and no more than a share of the switch's own vdsat, so that it stays in
# triode. Returns the drop and the switch's operating point.
proc engine::switch_point {device corner l finger_w path need gate_of} {
    set drop [expr {$path - $need}]
    if {$drop <= 0} {
        return [list $drop {}]
    }
    for {set step 0} {$step < 6} {incr step} {
        lassign [{*}$gate_of $corner $drop] vgs vsb
        set point [mos $device $corner $finger_w $l $vsb $drop vgs $vgs]
        set limit [expr {[rule switch_triode] * [dict get $point vdsat]}]
        if {$drop <= $limit * 1.0001} {
            break
        }
        set drop [expr {min($path - $need, $limit)}]
    }
    return [list $drop $point]
}

proc engine::nmos_gate {line corner drop} {
    set nbot [expr {[low_pin $line] - $drop}]
    return [list [expr {[dict get $corner vdd] - $nbot}] $nbot]
}

# The PMOS switch bulk is on ptop, so it sees no vsb
proc engine::pmos_gate {line corner drop} {
    return [list [expr {[high_pin $line] + $drop}] 0]
}

proc engine::switches {itail sources} {
    variable corners
    set result [dict create]
    foreach {name device source gate path_of} {
        switch_n sg13_hv_nmos tail engine::nmos_gate engine::low_path
        switch_p sg13_hv_pmos top  engine::pmos_gate engine::upper_path
    } {
        set finger_w [widest $device]
        set l [dict get $engine::minimum_l $device]
        set entry [dict get $sources $source]
        set records {}
        foreach corner $corners {
            set density [expr {$itail / ([dict get $entry fingers] * [dict get $entry finger_w])}]
            foreach line {0 1} {
                set path [{*}$path_of $corner $line]
                set vds [expr {$source eq "tail" ? [tail_vds $corner] : [top_vds $corner]}]
                set held [mos $device $corner [dict get $entry finger_w] [dict get $entry l] 0 $vds id_w $density]
                set need [expr {[dict get $held vdsat] + [rule saturation_v]}]
                lassign [switch_point $device $corner $l $finger_w $path $need [list $gate $line]] drop point
                if {$drop <= 0} {
                    error "engine: $name: the $source leaves no headroom for the switch at [dict get $corner name], line $line"
                }
                set width [expr {$itail / [dict get $point id_w]}]
                lappend records [list [expr {-$width}] "[dict get $corner name] line $line" $drop $point]
            }
        }
        lassign [worst $records] width where drop point
        set fingers [expr {int(ceil(-$width / $finger_w - 1e-9))}]
        set cgg [expr {[dict get $point cgg_w] * $fingers * $finger_w}]
        note [format "%-9s %d x %s um by %s um; widest need at %s, drop %.3f V; gate load %.0f fF" \
            $name $fingers $finger_w $l $where $drop $cgg]
        dict set result $name [dict create type $device finger_w $finger_w l $l fingers $fingers]
        dict set result ${name}_gate_ff $cgg
    }
    return $result
}

proc engine::low_path {corner line} {
    return [low_pin $line]
}

# ------------------------------------------------------------------------------
# Predriver
# ------------------------------------------------------------------------------
# Drive current per width of a device with its gate at the rail and its
# drain at mid supply
proc engine::drive {device corner finger_w} {
    set vdd [dict get $corner vdd]
    set l [dict get $engine::minimum_l $device]
    return [dict get [mos $device $corner $finger_w $l 0 [expr {$vdd / 2.0}] vgs $vdd] id_w]
}

# Characterised widths that the layout can contact
proc engine::drawable_widths {device} {
    set drawable {}
    foreach candidate [widths $device] {
        if {$candidate >= $sizes::finger_least - 1e-9} {
            lappend drawable $candidate
        }
    }
    return [lsort -real $drawable]
}

# A device of at least a total width, as fingers of the predriver width, or
# one finger of the narrowest drawable width that reaches it
proc engine::at_least {device width finger_w} {
    foreach candidate [drawable_widths $device] {
        if {$candidate >= $width - 1e-9 && $candidate <= $finger_w} {
            return [list $candidate 1]
        }
    }
    return [list $finger_w [expr {int(ceil($width / $finger_w - 1e-9))}]]
}

# A device of at most a total width, as fingers of the predriver width, or one
# finger of the widest drawable width within it
proc engine::at_most {device width finger_w} {
    if {$width >= $finger_w} {
        return [list $finger_w [expr {int(floor($width / $finger_w + 1e-9))}]]
    }
    set fit {}
    foreach candidate [drawable_widths $device] {
        if {$candidate <= $width + 1e-9} {
            set fit $candidate
        }
    }
    if {$fit eq ""} {
        return {}
    }
    return [list $fit 1]
}

# The last inverter of a chain: the strong device sets the edge into the
# switch gate at tt, and the weak one is as wide as the crossing allows at the
# worst of the tt and skewed corners.
proc engine::last_stage {name strong weak weak_name load_ff finger_w} {
    variable corners
    set typical [corner tt]
    set vdd [dict get $typical vdd]
    set strong_density [drive $strong $typical $finger_w]
    set width [expr {$load_ff * 1e-15 * $vdd / ([rule gate_edge_ps] * 1e-12 * $strong_density)}]
    lassign [at_least $strong $width $finger_w] strong_w strong_fingers
    set strong_width [expr {$strong_w * $strong_fingers}]

    set ratio [expr {(1.0 - [rule gate_cross]) / [rule gate_cross]}]
    set records {}
    foreach corner $corners {
        if {[dict get $corner process] ni {tt sf fs}} {
            continue
        }
        set most [expr {$strong_width * [drive $strong $corner $finger_w] / ([drive $weak $corner $finger_w] * $ratio)}]
        lappend records [list $most [dict get $corner name]]
    }
    lassign [worst $records] most where
    set weak_size [at_most $weak $most $finger_w]
    if {$weak_size eq ""} {
        error [format "engine: %s: the crossing at %s needs %s of at most %.3f um, under the narrowest drawable width of %s um" \
            $weak_name $where $weak $most [lindex [drawable_widths $weak] 0]]
    }
    lassign $weak_size weak_w weak_fingers
    note [format "%-9s strong %d x %s um, weak %d x %s um (at most %.2f um, set at %s)" \
        $name $strong_fingers $strong_w $weak_fingers $weak_w $most $where]
    return [list [dict create finger_w $strong_w fingers $strong_fingers] [dict create finger_w $weak_w fingers $weak_fingers]]
}

proc engine::predriver {switches} {
    set finger_w 0
    foreach candidate [drawable_widths sg13_hv_nmos] {
        set limit [expr {min([dict get $switches switch_n finger_w], [dict get $switches switch_p finger_w])}]
        if {$candidate < $limit && $candidate > $finger_w} {
            set finger_w $candidate
        }
    }
    if {$finger_w == 0} {
        error "engine: predriver: no drawable width lies below the switch finger width"
    }

    # PMOS switch gates cross low, NMOS switch gates cross high
    lassign [last_stage pgate sg13_hv_nmos sg13_hv_pmos pre_pgate_p [dict get $switches switch_p_gate_ff] $finger_w] pgate_n pgate_p
    lassign [last_stage ngate sg13_hv_pmos sg13_hv_nmos pre_ngate_n [dict get $switches switch_n_gate_ff] $finger_w] ngate_p ngate_n

    # First stage, balanced at tt, with the fanout of the wider last stage
    set typical [corner tt]
    set balance [expr {[drive sg13_hv_nmos $typical $finger_w] / [drive sg13_hv_pmos $typical $finger_w]}]
    set load 0.0
    foreach pair [list [list $pgate_n $pgate_p] [list $ngate_p $ngate_n]] {
        set width 0.0
        foreach stage $pair {
            set width [expr {$width + [dict get $stage finger_w] * [dict get $stage fingers]}]
        }
        set load [expr {max($load, $width)}]
    }
    set first_n [expr {$load / ([rule fanout] * (1.0 + $balance))}]
    lassign [at_least sg13_hv_nmos $first_n $finger_w] n_w n_fingers
    lassign [at_least sg13_hv_pmos [expr {$first_n * $balance}] $finger_w] p_w p_fingers
    note [format "first     n %d x %s um, p %d x %s um for %.1f um of last stage" $n_fingers $n_w $p_fingers $p_w $load]

    set entries [dict create]
    foreach {name device stage} [list \
        pre_first_n sg13_hv_nmos [dict create finger_w $n_w fingers $n_fingers] \
        pre_first_p sg13_hv_pmos [dict create finger_w $p_w fingers $p_fingers] \
        pre_pgate_n sg13_hv_nmos $pgate_n \
        pre_pgate_p sg13_hv_pmos $pgate_p \
        pre_ngate_n sg13_hv_nmos $ngate_n \
        pre_ngate_p sg13_hv_pmos $ngate_p] {
        dict set entries $name [dict create type $device finger_w [dict get $stage finger_w] \
            l [dict get $engine::minimum_l $device] fingers [dict get $stage fingers]]
    }
    return $entries
}

# ------------------------------------------------------------------------------
# OTA input pole
# ------------------------------------------------------------------------------
# The two sense resistors in parallel drive the gate of the OTA's sense input,
# a pole that must lie pole_ratio above the fastest loop of the model
proc engine::input_pole {rs sizes current ugf_mhz where} {
    set pair  [dict get $sizes ota_pair]
    set width [expr {[dict get $pair finger_w] * [dict get $pair fingers]}]
    set point [mos sg13_hv_nmos [corner tt] [dict get $pair finger_w] [dict get $pair l] 0.5 1.0 id_w [expr {$current / $width}]]
    set capacitance [expr {[dict get $point cgg_w] * $width * 1e-15}]
    set pole [expr {1.0 / (2.0 * acos(-1) * $rs / 2.0 * $capacitance)}]
    set needed [expr {[rule pole_ratio] * $ugf_mhz * 1e6}]
    if {$pole < $needed} {
        error "engine: sense: the OTA input pole at [format %.1f [expr {$pole / 1e6}]] MHz lies below [format %.1f [expr {$needed / 1e6}]] MHz"
    }
    note [format "pole      OTA input %.0f MHz, %.1f times the fastest loop, %.1f MHz at %s" \
        [expr {$pole / 1e6}] [expr {$pole / ($ugf_mhz * 1e6)}] $ugf_mhz $where]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# Sizes in the order of the plan: sources, switches, predriver, then the
# sense pole, with the tail's finger count recomputed once the switch drop at
# tt is known
proc engine::begin {design_value tables_directory} {
    variable design $design_value
    variable directory $tables_directory
    variable corners [corners [dict get $design limits]]
    variable notes {}
    variable looked [dict create]
}

proc engine::size {design_value tables_directory} {
    variable notes
    begin $design_value $tables_directory
    set sense [sense]
    set load [expr {1.0 / (1.0 / [target load_ohm] + 1.0 / (2.0 * [dict get $sense rs]))}]
    set itail_target [expr {[target vod_mv] / 1000.0 / $load}]
    note [format "target    itail %.4f mA for %s mV across %.2f ohm" [expr {$itail_target * 1e3}] [target vod_mv] $load]

    set drop 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set notes [lrange $notes 0 1]
        set tail [tail $itail_target $drop]
        set itail [dict get $tail itail]
        set top [top $itail]
        set switches [switches $itail [dict merge $tail $top]]
        set typical [corner tt]
        set new_drop [drop sg13_hv_nmos $typical [dict get $switches switch_n] $itail \
            [list engine::nmos_gate_at [dict get $typical vdd] [vref_low]]]
        if {abs($new_drop - $drop) < 1e-3} {
            break
        }
        set drop $new_drop
    }
    set predriver [predriver $switches]

    set sizes [dict create]
    foreach name {bias_diode tail} {
        dict set sizes $name [dict get $tail $name]
    }
    dict set sizes top [dict get $top top]
    foreach name {switch_p switch_n} {
        dict set sizes $name [dict get $switches $name]
    }
    dict set sizes sense [dict get $sense entry]
    set sizes [dict merge $sizes $predriver]
    dict for {name entry} $sizes {
        sizes::check $name $entry
    }
    return [dict create sizes $sizes notes $notes itail $itail rs [dict get $sense rs] switches $switches]
}

# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------
# Lengths and widths keep one decimal at least, as the hand-written file had
proc engine::micron {value} {
    set text [format %g $value]
    return [expr {[string first . $text] < 0 ? "$text.0" : $text}]
}

proc engine::entry_line {name entry} {
    set type [dict get $entry type]
    switch -- $type {
        rhigh {
            set body [format "type %-13s w %-13s l %s" $type [micron [dict get $entry w]] [micron [dict get $entry l]]]
        }
        cap_cmim {
            set body [format "type %-13s w %-13s l %-6s units %d" $type [micron [dict get $entry w]] \
                [micron [dict get $entry l]] [dict get $entry units]]
        }
        default {
            set body [format "type %-13s finger_w %-6s l %-6s fingers %d" $type [micron [dict get $entry finger_w]] \
                [micron [dict get $entry l]] [dict get $entry fingers]]
        }
    }
    return [format "%-15s {%s}" $name $body]
}

proc engine::text {sizes generator} {
    set rule "# [string repeat - 78]"
    set lines [list "# Generated by $generator, do not edit" \
        "# [string repeat = 78]" \
        "# lvds_tx.sizes.tcl    Device sizes of the LVDS driver lvds_tx" \
        "# [string repeat = 78]" \
        "# The file is a plain Tcl dict read as data, never sourced. Widths and lengths" \
        "# are in um, finger_w is the width of one finger, and a resistor or capacitor" \
        "# entry gives one drawn unit. Each device named twice in the netlist (switch" \
        "# pair, OTA pair and load, sense pair) is one entry drawn twice." ""]
    foreach {title names comment} {
        "Output stage" {bias_diode tail top switch_p switch_n} {}
        "CMFB amplifier and compensation" {ota_tail ota_pair ota_load sense miller} {}
        "Predriver" {pre_first_n pre_first_p pre_pgate_n pre_pgate_p pre_ngate_n pre_ngate_p} {
            "# Each of the four chains is a first inverter and a skewed last inverter. The"
            "# chains to the PMOS switch gates pull down hard so that those gates cross low,"
            "# and the chains to the NMOS switch gates pull up hard so that those cross high."
        }
    } {
        lappend lines $rule "# $title" $rule {*}$comment
        foreach name $names {
            lappend lines [entry_line $name [dict get $sizes $name]]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}
