# ==============================================================================
# predict.tcl    Proof points, predictions and proof decks
# ==============================================================================

set predict_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $predict_root alavex engine.tcl]
source [file join $predict_root benches loop.tcl]
source [file join $predict_root alavex model.tcl]

namespace eval predict {
    variable figures {itail_ma vcm_v gain_db ugf_mhz pm_deg zdiff_ohm isupply_ma}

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
    set vgs [dict get [engine::diode sg13_hv_nmos $corner [dict get $sizes bias_diode] $ibias] vgs]
    set itail [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $tail finger_w] [dict get $tail l] 0 1.0 vgs $vgs] id_w] * [engine::width $tail]}]
    set vcm $vref
    for {set step 0} {$step < 6} {incr step} {
        set vod [expr {$itail * $resistance}]
        set low  [expr {$vcm - $vod / 2.0}]
        set high [expr {$vcm + $vod / 2.0}]
        set drop_n [engine::drop sg13_hv_nmos $corner [dict get $sizes switch_n] $itail [list engine::nmos_gate_at $vdd $low]]
        set nbot [expr {$low - $drop_n}]
        set itail [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $tail finger_w] [dict get $tail l] 0 $nbot vgs $vgs] id_w] * [engine::width $tail]}]
        set drop_p [engine::drop sg13_hv_pmos $corner [dict get $sizes switch_p] $itail [list engine::pmos_gate_at $high]]
        set ptop [expr {$high + $drop_p}]
        set vcm [expr {$vref + [offset $sizes $corner $vdd $vgs $itail $ptop]}]
    }
    set top [dict get $sizes top]
    set vcmfb [expr {$vdd - [dict get [engine::mos sg13_hv_pmos $corner [dict get $top finger_w] [dict get $top l] 0 \
        [expr {$vdd - $ptop}] id_w [expr {$itail / [engine::width $top]}]] vgs]}]
    return [dict create itail_ma [expr {$itail * 1e3}] vcm_v $vcm nbot $nbot ptop $ptop \
        low $low high $high vgs_diode $vgs vcmfb $vcmfb rs $rs itail $itail]
}

proc predict::offset {sizes corner vdd vgs itail ptop} {
    set ota_tail [dict get $sizes ota_tail]
    set pair     [dict get $sizes ota_pair]
    set load     [dict get $sizes ota_load]
    set top      [dict get $sizes top]

    set current [expr {[dict get [engine::mos sg13_hv_nmos $corner [dict get $ota_tail finger_w] [dict get $ota_tail l] 0 0.4 vgs $vgs] id_w] * [engine::width $ota_tail] / 2.0}]
    set load_point [engine::diode sg13_hv_pmos $corner $load $current]
    set top_point [engine::mos sg13_hv_pmos $corner [dict get $top finger_w] [dict get $top l] 0 [expr {$vdd - $ptop}] id_w [expr {$itail / [engine::width $top]}]]
    set vcmfb [expr {$vdd - [dict get $top_point vgs]}]

    set pair_point [engine::mos sg13_hv_nmos $corner [dict get $pair finger_w] [dict get $pair l] 0.4 [expr {$vcmfb - 0.4}] id_w [expr {$current / [engine::width $pair]}]]
    set output_point [engine::mos sg13_hv_pmos $corner [dict get $load finger_w] [dict get $load l] 0 [expr {$vdd - $vcmfb}] id_w [expr {$current / [engine::width $load]}]]
    set gain [expr {[dict get $pair_point gm_id] / ([dict get $pair_point gds_id] + [dict get $output_point gds_id])}]
    return [expr {([dict get $load_point vgs] - [dict get $top_point vgs]) / $gain}]
}

# ------------------------------------------------------------------------------
# Proof decks
# ------------------------------------------------------------------------------
# The bench: ideal sources, inp high, 100 ohm across the pins in series with
# the zdiff source, the pin capacitance, and the lumped line behind a series
# resistance on each conductor that the control script switches, with 100 ohm
# across its far ends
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
        "rnear   outp   near   [engine::target load_ohm]" \
        "vzdiff  near   outn   dc 0 ac 0" \
        "cpinp   outp   0      [engine::target pin_pf]p" \
        "cpinn   outn   0      [engine::target pin_pf]p" \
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
        ".include $netlist" \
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
                "let isupply_ma = -1000*i(vsupply)" \
                "echo point $id itail_ma = \$&itail_ma" \
                "echo point $id vcm_v = \$&vcm_v" \
                "echo point $id isupply_ma = \$&isupply_ma" \
                {*}[loop_lines $id] \
                {*}[zdiff_lines $id [dict get $point line]]
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Tian's probe at the cut OTA input, as in the loop bench, in the data state
# of the bench. The lesser margin of the first and the last 0 dB crossing is
# taken.
proc predict::loop_lines {id} {
    return [list \
        "alter @v.xdut.vloop\[acmag\] = 1" \
        "alter @i.xdut.iloop\[acmag\] = 0" \
        "ac dec 20 0.1 10g" \
        "let tv = -v(xdut.vcms) / v(xdut.loop_gate)" \
        "set voltage_run = \$curplot" \
        "alter @v.xdut.vloop\[acmag\] = 0" \
        "alter @i.xdut.iloop\[acmag\] = 1" \
        "ac dec 20 0.1 10g" \
        "let ip = -i(v.xdut.vloop)" \
        "let ti = (1 - ip) / ip" \
        "let t = ({\$voltage_run}.tv * ti - 1) / ({\$voltage_run}.tv + ti + 2)" \
        "let tdb = db(t)" \
        "let tph = 180 / pi * cph(t)" \
        "meas ac gain_db find tdb at=1" \
        "meas ac ugf_hz when tdb=0 cross=1" \
        "meas ac phase_deg find tph at=ugf_hz" \
        "meas ac ugf_last_hz when tdb=0 cross=last" \
        "meas ac phase_last_deg find tph at=ugf_last_hz" \
        "let ugf_mhz = ugf_hz / 1e6" \
        "let pm_deg = 180 + phase_deg" \
        "if 180 + phase_last_deg < pm_deg" \
        "let pm_deg = 180 + phase_last_deg" \
        "end" \
        "alter @i.xdut.iloop\[acmag\] = 0" \
        "echo point $id gain_db = \$&gain_db" \
        "echo point $id ugf_mhz = \$&ugf_mhz" \
        "echo point $id pm_deg = \$&pm_deg"]
}

# A 1 V source in series with the near-end load. At line 1 the far-end load
# lies across the pins at 1 kHz as well, so both are taken out.
proc predict::zdiff_lines {id line} {
    set load [engine::target load_ohm]
    set zdiff [expr {$line ? "1/(1/(1/iac - $load) - 1/$load)" : "1/iac - $load"}]
    return [list \
        "alter @vzdiff\[acmag\] = 1" \
        "ac dec 10 100 10k" \
        "let iac_all = mag(i(vzdiff))" \
        "meas ac iac find iac_all at=1e3" \
        "let zdiff_ohm = $zdiff" \
        "echo point $id zdiff_ohm = \$&zdiff_ohm" \
        "alter @vzdiff\[acmag\] = 0"]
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

# Writes the bench, the decks, the control script and the predictions into a
# folder, and returns the points with their predictions
proc predict::write {design tables_directory sizes_path folder generator} {
    engine::begin $design $tables_directory
    set sizes [sizes::read $sizes_path]
    set points [points $design]
    set predictions [lmap point $points {figures $sizes $point}]

    file mkdir $folder
    kit::spiceinit $folder
    files::spit [file join $folder lvds_tx_proof.sp] [bench $generator]
    # The OTA input gate is cut off vcms for the loop probe, which carries no
    # DC, so the operating point is that of the whole netlist
    set netlist [file join [file dirname $sizes_path] lvds_tx.spice]
    files::spit [file join $folder lvds_tx_cut.spice] [loop::cut [files::slurp $netlist predict] $sizes]\n
    foreach triple [triples $points] {
        files::spit [file join $folder [deck_name $triple]] [deck $triple lvds_tx_cut.spice $generator]
    }
    files::spit [file join $folder proof.control] [control $points $generator]
    files::spit [file join $folder predicted.csv] [csv $points $predictions $generator]
    return [lmap point $points prediction $predictions {dict merge $point $prediction}]
}

# ------------------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------------------
# A device's small-signal values at a bias, as absolute gm, gds, cgs and cgd
proc predict::device {sizes name corner vsb vds key value} {
    set entry [dict get $sizes $name]
    set type  [dict get $entry type]
    set point [engine::mos $type $corner [dict get $entry finger_w] [dict get $entry l] $vsb $vds $key $value]
    set width [engine::width $entry]
    set current [expr {[dict get $point id_w] * $width}]
    set cgg [expr {[dict get $point cgg_w] * $width * 1e-15}]
    set cgd [expr {[dict get $point cgd_w] * $width * 1e-15}]
    return [dict create vgs [dict get $point vgs] current $current \
        gm [expr {[dict get $point gm_id] * $current}] gds [expr {[dict get $point gds_id] * $current}] \
        cgs [expr {$cgg - $cgd}] cgd $cgd]
}

# The OTA's bias: the tail mirrors the diode, the pair splits its current and
# sits on the tail at vref less its own vgs
proc predict::ota_bias {sizes corner vdd vgs_diode vcmfb} {
    set otail 0.4
    for {set step 0} {$step < 4} {incr step} {
        set tail [device $sizes ota_tail $corner 0 $otail vgs $vgs_diode]
        set half [expr {[dict get $tail current] / 2.0}]
        set pair [device $sizes ota_pair $corner $otail [expr {$vcmfb - $otail}] id_w [expr {$half / [engine::width [dict get $sizes ota_pair]]}]]
        set otail [expr {[engine::target vref_v] - [dict get $pair vgs]}]
    }
    set load [dict get [engine::diode sg13_hv_pmos $corner [dict get $sizes ota_load] $half] vgs]
    set omirror [expr {$vdd - $load}]
    return [dict create tail $tail half $half otail $otail omirror $omirror \
        sense [device $sizes ota_pair $corner $otail [expr {$omirror - $otail}] id_w [expr {$half / [engine::width [dict get $sizes ota_pair]]}]] \
        reference $pair \
        diode [device $sizes ota_load $corner 0 $load id_w [expr {$half / [engine::width [dict get $sizes ota_load]]}]] \
        output [device $sizes ota_load $corner 0 [expr {$vdd - $vcmfb}] id_w [expr {$half / [engine::width [dict get $sizes ota_load]]}]]]
}

# The loop's elements in the bench's data state, inp high: the PMOS switch to
# outp and the NMOS switch from outn are on. With cut set, the sense input's
# transconductance is driven by the node gate, held at 1 V, and its gate
# capacitance stays on vcms.
proc predict::elements {sizes point op cut} {
    set corner [dict create process [dict get $point process] temp [dict get $point temp]]
    set vdd [dict get $point vdd]
    dict with op {}
    set ota [ota_bias $sizes $corner $vdd $vgs_diode $vcmfb]
    set drop_p [expr {$ptop - $high}]
    set drop_n [expr {$low - $nbot}]

    # The off switches give their gate capacitance at 0.3 V, inside the
    # vgs axis wherever the lookup moves it to a neighbour's threshold
    set off 0.3
    set tail     [device $sizes tail $corner 0 $nbot vgs $vgs_diode]
    set top      [device $sizes top $corner 0 [expr {$vdd - $ptop}] vgs [expr {$vdd - $vcmfb}]]
    set p_on     [device $sizes switch_p $corner 0 $drop_p vgs $ptop]
    set p_off    [device $sizes switch_p $corner 0 [expr {$ptop - $low}] vgs $off]
    set n_on     [device $sizes switch_n $corner $nbot $drop_n vgs [expr {$vdd - $nbot}]]
    set n_off    [device $sizes switch_n $corner $nbot [expr {$high - $nbot}] vgs $off]
    set sense    [dict get $ota sense]
    set ref      [dict get $ota reference]
    set diode    [dict get $ota diode]
    set output   [dict get $ota output]
    set ota_tail [dict get $ota tail]
    set miller   [dict get $sizes miller]
    set cc [expr {[dict get $miller units] * [tables::cmim $engine::directory [dict create corner [dict get $point cap] \
        temp [dict get $point temp] w [dict get $miller w] l [dict get $miller l]]]}]

    set input [expr {$cut ? "gate" : "vcms"}]
    set elements [list \
        [list gm omirror otail $input otail [dict get $sense gm]] \
        [list g  omirror otail [dict get $sense gds]] \
        [list c  vcms otail [dict get $sense cgs]] \
        [list c  vcms omirror [dict get $sense cgd]] \
        [list gm vcmfb otail 0 otail [dict get $ref gm]] \
        [list g  vcmfb otail [dict get $ref gds]] \
        [list c  otail 0 [dict get $ref cgs]] \
        [list c  vcmfb 0 [dict get $ref cgd]] \
        [list g  otail 0 [dict get $ota_tail gds]] \
        [list c  otail 0 [dict get $ota_tail cgd]] \
        [list g  omirror 0 [expr {[dict get $diode gm] + [dict get $diode gds]}]] \
        [list c  omirror 0 [expr {[dict get $diode cgs] + [dict get $output cgs]}]] \
        [list c  omirror vcmfb [dict get $output cgd]] \
        [list gm 0 vcmfb 0 omirror [dict get $output gm]] \
        [list g  vcmfb 0 [dict get $output gds]] \
        [list gm 0 ptop 0 vcmfb [dict get $top gm]] \
        [list g  ptop 0 [dict get $top gds]] \
        [list c  vcmfb 0 [dict get $top cgs]] \
        [list c  vcmfb ptop [expr {[dict get $top cgd] + $cc}]] \
        [list gm ptop outp ptop 0 [dict get $p_on gm]] \
        [list g  ptop outp [dict get $p_on gds]] \
        [list c  ptop 0 [expr {[dict get $p_on cgs] + [dict get $p_off cgs]}]] \
        [list c  outp 0 [expr {[dict get $p_on cgd] + [dict get $n_off cgd]}]] \
        [list gm outn nbot 0 nbot [dict get $n_on gm]] \
        [list g  outn nbot [dict get $n_on gds]] \
        [list c  outn 0 [expr {[dict get $n_on cgd] + [dict get $p_off cgd]}]] \
        [list c  nbot 0 [expr {[dict get $n_on cgs] + [dict get $n_off cgs] + [dict get $tail cgd]}]] \
        [list g  nbot 0 [dict get $tail gds]] \
        [list r  outp vcms $rs] \
        [list r  outn vcms $rs] \
        [list c  outp 0 [expr {[engine::target pin_pf] * 1e-12}]] \
        [list c  outn 0 [expr {[engine::target pin_pf] * 1e-12}]]]
    if {$cut} {
        lappend elements {v gate 1.0}
    }
    return $elements
}

# The pins loaded by the 100 ohm and, at line 1, the lumped line
proc predict::load_elements {line} {
    set parameters [engine::target line]
    set elements [list [list r outp outn [engine::target load_ohm]]]
    if {$line} {
        set near [expr {[dict get $parameters near_pf] * 1e-12}]
        set far  [expr {[dict get $parameters far_pf] * 1e-12}]
        set series [expr {[dict get $parameters series_nh] * 1e-9}]
        lappend elements [list c outp 0 $near] [list c outn 0 $near] \
            [list l outp farp $series] [list l outn farn $series] \
            [list c farp 0 $far] [list c farn 0 $far] \
            [list r farp farn [dict get $parameters far_load_ohm]]
    }
    return $elements
}

# Return ratio at the cut, T = -v(vcms) with the gate at 1 V
proc predict::return_ratio {elements frequency} {
    set voltages [model::solve $elements $frequency]
    lassign [dict get $voltages vcms] re im
    return [list [expr {-$re}] [expr {-$im}]]
}

proc predict::phase {value} {
    return [expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / acos(-1)}]
}

# Gain at 1 Hz, then the first 0 dB crossing on a log grid refined by
# halving, with the phase followed from 1 Hz so that it does not wrap
proc predict::loop_figures {elements} {
    set low [return_ratio $elements 1.0]
    set gain [expr {20.0 * log10([model::magnitude $low])}]
    set previous_phase [phase $low]
    set unwrap 0.0
    set frequency 1.0
    set last $frequency
    set crossing {}
    while {$frequency < 1e10} {
        set last $frequency
        set frequency [expr {$frequency * pow(10.0, 0.1)}]
        set value [return_ratio $elements $frequency]
        set angle [phase $value]
        if {$angle - $previous_phase > 180.0} {
            set unwrap [expr {$unwrap - 360.0}]
        } elseif {$angle - $previous_phase < -180.0} {
            set unwrap [expr {$unwrap + 360.0}]
        }
        set previous_phase $angle
        if {[model::magnitude $value] < 1.0} {
            set crossing [list $last $frequency]
            break
        }
    }
    if {$crossing eq ""} {
        error "predict: the model's loop gain stays above 0 dB up to 10 GHz"
    }
    lassign $crossing low_f high_f
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {sqrt($low_f * $high_f)}]
        if {[model::magnitude [return_ratio $elements $middle]] > 1.0} {
            set low_f $middle
        } else {
            set high_f $middle
        }
    }
    set value [return_ratio $elements $high_f]
    set angle [expr {[phase $value] + $unwrap}]
    if {$angle - $previous_phase - $unwrap > 180.0} {
        set angle [expr {$angle - 360.0}]
    }
    return [dict create gain_db $gain ugf_mhz [expr {$high_f / 1e6}] pm_deg [expr {180.0 + $angle}]]
}

# Differential impedance of the driver at 1 kHz with the loop closed: a
# current into outp and out of outn, without the load
proc predict::zdiff {elements} {
    set voltages [model::solve [concat $elements {{i outp 1.0} {i outn -1.0}}] 1e3]
    return [model::magnitude [subtract_nodes $voltages outp outn]]
}

proc predict::subtract_nodes {voltages a b} {
    return [model::subtract [dict get $voltages $a] [dict get $voltages $b]]
}

# Every predicted figure of a point. The supply current is the top's, which
# carries the tail current, with the reference and the OTA's tail current.
proc predict::figures {sizes point} {
    set op [operating $sizes $point]
    set loop [loop_figures [concat [elements $sizes $point $op 1] [load_elements [dict get $point line]]]]
    set corner [dict create process [dict get $point process] temp [dict get $point temp]]
    set ota [ota_bias $sizes $corner [dict get $point vdd] [dict get $op vgs_diode] [dict get $op vcmfb]]
    set supply [expr {[dict get $op itail] + [engine::target ibias_ua] * 1e-6 + [dict get $ota tail current]}]
    return [dict merge $op $loop [dict create \
        zdiff_ohm [zdiff [elements $sizes $point $op 0]] \
        isupply_ma [expr {$supply * 1e3}]]]
}
