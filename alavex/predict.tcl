# ==============================================================================
# predict.tcl    Proof points, predictions and proof decks
# ==============================================================================

set predict_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $predict_root alavex engine.tcl]

namespace eval predict {
    variable root $predict_root
    variable figures {itail_ma vcm_v}

    # The far-end load is switched by a series resistance on each conductor
    variable open_ohm   1e12
    variable closed_ohm 1e-3
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
# The passive corners of a point are those of the limits corners that share
# its process, supply and temperature, all of them where several do. A
# typical point that no limits corner shares takes typ, and another point
# the passives of its process's limits corners, which must agree.
proc predict::passives {corners process vdd temp} {
    set exact {}
    set same_process {}
    foreach corner $corners {
        if {[dict get $corner process] ne $process} {
            continue
        }
        set pair [list [dict get $corner res] [dict get $corner cap]]
        if {$pair ni $same_process} {
            lappend same_process $pair
        }
        if {[dict get $corner vdd] == $vdd && [dict get $corner temp] == $temp && $pair ni $exact} {
            lappend exact $pair
        }
    }
    if {[llength $exact]} {
        return $exact
    }
    if {$process eq "tt"} {
        return {{typ typ}}
    }
    if {[llength $same_process] != 1} {
        error "predict: the limits corners of process $process disagree on their passives, so a point at $vdd V, $temp C has none"
    }
    return $same_process
}

proc predict::point_id {name vdd temp line res cap} {
    set passive [expr {$res eq $cap ? $res : "${res}_$cap"}]
    return "${name}_${vdd}v_${temp}c_line${line}_$passive"
}

# One record per proof point and passive corner, in the order of the proof
# limits file
proc predict::points {design} {
    set corners [engine::corners [dict get $design limits]]
    set points {}
    foreach point [dict get $design proof points] {
        dict with point {
            foreach supply $vdd {
                foreach temperature $temp {
                    foreach pair [passives $corners $process $supply $temperature] {
                        lassign $pair res cap
                        foreach value $line {
                            lappend points [dict create id [point_id $name $supply $temperature $value $res $cap] \
                                process $process vdd $supply temp $temperature line $value res $res cap $cap]
                        }
                    }
                }
            }
        }
    }
    return $points
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
proc predict::width {entry} {
    return [expr {[dict get $entry finger_w] * [dict get $entry fingers]}]
}

# A drop across an on switch that carries a current, by halving
proc predict::drop {device corner entry current gate_of} {
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 30} {incr step} {
        set drop [expr {0.5 * ($low + $high)}]
        lassign [{*}$gate_of $drop] vgs vsb
        set point [engine::mos $device $corner [dict get $entry finger_w] [dict get $entry l] $vsb $drop vgs $vgs]
        if {[dict get $point id_w] * [width $entry] > $current} {
            set high $drop
        } else {
            set low $drop
        }
    }
    return $drop
}

proc predict::nmos_switch_gate {vdd low drop} {
    set nbot [expr {$low - $drop}]
    return [list [expr {$vdd - $nbot}] $nbot]
}

proc predict::pmos_switch_gate {high drop} {
    return [list [expr {$high + $drop}] 0]
}

# A diode-connected device at a current, with its drain on its gate
proc predict::diode {device corner entry current} {
    set density [expr {$current / [width $entry]}]
    set vgs 1.0
    for {set step 0} {$step < 4} {incr step} {
        set point [engine::mos $device $corner [dict get $entry finger_w] [dict get $entry l] 0 $vgs id_w $density]
        set vgs [dict get $point vgs]
    }
    return $point
}

# The tail current is read at the tail's own drain voltage, nbot, which
# follows from the pins and the NMOS switch's drop. The common mode is vref
# moved by the OTA's systematic offset, the difference between the gate
# voltages of its PMOS load and of the top source over the OTA's gain.
proc predict::operating {sizes point} {
    set corner [dict create process [dict get $point process] temp [dict get $point temp]]
    set vdd    [dict get $point vdd]
    set vref   [engine::target vref_v]
    set ibias  [expr {[engine::target ibias_ua] * 1e-6}]
    set load   [expr {[engine::target load_ohm] / (1.0 + [dict get $point line])}]
    set sense  [dict get $sizes sense]
    set rs [tables::rhigh $engine::directory [dict create corner [dict get $point res] \
        temp [dict get $point temp] w [dict get $sense w] l [dict get $sense l]]]
    set resistance [expr {1.0 / (1.0 / $load + 1.0 / (2.0 * $rs))}]

    set tail  [dict get $sizes tail]
    set vgs [dict get [diode sg13_hv_nmos $corner [dict get $sizes bias_diode] $ibias] vgs]
    set itail [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $tail finger_w] [dict get $tail l] 0 1.0 vgs $vgs] id_w] * [width $tail]}]
    set vcm $vref
    for {set step 0} {$step < 6} {incr step} {
        set vod [expr {$itail * $resistance}]
        set low  [expr {$vcm - $vod / 2.0}]
        set high [expr {$vcm + $vod / 2.0}]
        set drop_n [drop sg13_hv_nmos $corner [dict get $sizes switch_n] $itail [list predict::nmos_switch_gate $vdd $low]]
        set nbot [expr {$low - $drop_n}]
        set itail [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $tail finger_w] [dict get $tail l] 0 $nbot vgs $vgs] id_w] * [width $tail]}]
        set drop_p [drop sg13_hv_pmos $corner [dict get $sizes switch_p] $itail [list predict::pmos_switch_gate $high]]
        set ptop [expr {$high + $drop_p}]
        set vcm [expr {$vref + [offset $sizes $corner $vdd $vgs $itail $ptop]}]
    }
    return [dict create itail_ma [expr {$itail * 1e3}] vcm_v $vcm nbot $nbot ptop $ptop]
}

proc predict::offset {sizes corner vdd vgs itail ptop} {
    set ota_tail [dict get $sizes ota_tail]
    set pair     [dict get $sizes ota_pair]
    set load     [dict get $sizes ota_load]
    set top      [dict get $sizes top]

    set current [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $ota_tail finger_w] [dict get $ota_tail l] 0 0.4 vgs $vgs] id_w] * [width $ota_tail] / 2.0}]
    set load_point [diode sg13_hv_pmos $corner $load $current]
    set top_point [engine::mos sg13_hv_pmos $corner [dict get $top finger_w] [dict get $top l] 0 [expr {$vdd - $ptop}] id_w [expr {$itail / [width $top]}]]
    set vcmfb [expr {$vdd - [dict get $top_point vgs]}]

    set pair_point [engine::mos sg13_hv_nmos $corner [dict get $pair finger_w] [dict get $pair l] 0.4 [expr {$vcmfb - 0.4}] id_w [expr {$current / [width $pair]}]]
    set output_point [engine::mos sg13_hv_pmos $corner [dict get $load finger_w] [dict get $load l] 0 [expr {$vdd - $vcmfb}] id_w [expr {$current / [width $load]}]]
    set gain [expr {[dict get $pair_point gm_id] / ([dict get $pair_point gds_id] + [dict get $output_point gds_id])}]
    return [expr {([dict get $load_point vgs] - [dict get $top_point vgs]) / $gain}]
}

# ------------------------------------------------------------------------------
# Proof decks
# ------------------------------------------------------------------------------
# The bench: ideal sources, inp high, 100 ohm across the pins, and the lumped
# line behind a series resistance on each conductor that the control script
# switches, with 100 ohm across its far ends
proc predict::bench {generator} {
    variable open_ohm
    set line [engine::target line]
    return [join [list "* lvds_tx_proof.sp  generated by $generator, do not edit" \
        "vsupply vdd    0      3.3" \
        "iref    vdd    ibias  [engine::target ibias_ua]u" \
        "vref    vref   0      [engine::target vref_v]" \
        "einp    inp    0      vdd 0 1" \
        "einn    inn    0      vdd 0 0" \
        "xdut    vdd 0 inp inn ibias vref outp outn lvds_tx" \
        "rnear   outp   outn   [engine::target load_ohm]" \
        "rlinep  outp   linep  $open_ohm" \
        "rlinen  outn   linen  $open_ohm" \
        "cnearp  linep  0      [dict get $line near_pf]p" \
        "cnearn  linen  0      [dict get $line near_pf]p" \
        "lp      linep  farp   [dict get $line series_nh]n" \
        "ln      linen  farn   [dict get $line series_nh]n" \
        "cfarp   farp   0      [dict get $line far_pf]p" \
        "cfarn   farn   0      [dict get $line far_pf]p" \
        "rfar    farp   farn   [dict get $line far_load_ohm]"] \n]\n
}

# One deck per corner triple, each loading its three kit sections once
proc predict::triples {points} {
    set triples {}
    foreach point $points {
        set triple [list [dict get $point process] [dict get $point res] [dict get $point cap]]
        if {$triple ni $triples} {
            lappend triples $triple
        }
    }
    return $triples
}

proc predict::deck_name {triple} {
    return "proof_[join $triple _].sp"
}

proc predict::deck {triple netlist generator} {
    lassign $triple mos res cap
    return [join [list "* proof deck  $mos, res_$res, cap_$cap, generated by $generator, do not edit" \
        ".lib cornerMOShv.lib mos_$mos" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".include [file normalize $netlist]" \
        ".include lvds_tx_proof.sp" \
        ".end"] \n]\n
}

# The control script sources each deck once and runs the operating point of
# each of its points with alter and set temp
proc predict::control {points generator} {
    variable open_ohm
    variable closed_ohm
    set lines [list "* proof.control  generated by $generator, do not edit" .control]
    foreach triple [triples $points] {
        lappend lines "source [deck_name $triple]"
        foreach point $points {
            if {[list [dict get $point process] [dict get $point res] [dict get $point cap]] ne $triple} {
                continue
            }
            set series [expr {[dict get $point line] ? $closed_ohm : $open_ohm}]
            set id [dict get $point id]
            lappend lines "set temp = [dict get $point temp]" \
                "alter vsupply dc = [dict get $point vdd]" \
                "alter rlinep = $series" \
                "alter rlinen = $series" \
                "op" \
                "let itail_ma = 1000*@n.xdut.xmtail.nsg13_hv_nmos\[ids\]" \
                "let vcm_v = (v(outp)+v(outn))/2" \
                "echo point $id itail_ma = \$&itail_ma" \
                "echo point $id vcm_v = \$&vcm_v"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc predict::csv {points predictions generator} {
    variable figures
    set lines [list "# Generated by $generator" [join [concat {point process vdd temp line res cap} $figures] ,]]
    foreach point $points prediction $predictions {
        set row [lmap key {id process vdd temp line res cap} {dict get $point $key}]
        foreach figure $figures {
            lappend row [format %.6g [dict get $prediction $figure]]
        }
        lappend lines [join $row ,]
    }
    return [join $lines \n]\n
}

proc predict::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes the bench, the decks, the control script and the predictions into a
# folder, and returns the points with their predictions
proc predict::write {design tables_directory sizes_path folder generator} {
    engine::begin $design $tables_directory
    set sizes [sizes::read $sizes_path]
    set points [points $design]
    set predictions [lmap point $points {operating $sizes $point}]

    file mkdir $folder
    kit::spiceinit $folder
    spit [file join $folder lvds_tx_proof.sp] [bench $generator]
    set netlist [file join [file dirname $sizes_path] lvds_tx.spice]
    foreach triple [triples $points] {
        spit [file join $folder [deck_name $triple]] [deck $triple $netlist $generator]
    }
    spit [file join $folder proof.control] [control $points $generator]
    spit [file join $folder predicted.csv] [csv $points $predictions $generator]
    return [lmap point $points prediction $predictions {dict merge $point $prediction}]
}
