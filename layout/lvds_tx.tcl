# ==============================================================================
# lvds_tx.tcl    Magic layout of the LVDS driver lvds_tx
# ==============================================================================

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root alavex sizes.tcl]

# Sizes file and GDS, by default the committed sizes and the build's GDS
set sizes_path [file join $root design lvds_tx.sizes.tcl]
set gds_path   [file join $root build gds lvds_tx.gds]
if {[info exists ::env(ALAVEX_SIZES)]} {
    set sizes_path [file normalize $::env(ALAVEX_SIZES)]
}
if {[info exists ::env(ALAVEX_GDS)]} {
    set gds_path [file normalize $::env(ALAVEX_GDS)]
}
set lef_path [file rootname $gds_path].lef
if {[info exists ::env(ALAVEX_LEF)]} {
    set lef_path [file normalize $::env(ALAVEX_LEF)]
}
set sizes [sizes::read $sizes_path]

namespace eval layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # --------------------------------------------------------------------------
    # Loop-current wires
    # --------------------------------------------------------------------------
    # The kit's SG13G2 Process Specification, section 2.15 "Maximum Current
    # Densities", for 11 years at 105 C (condition A.v): Metal1 1 mA/um
    # (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um) and 0.6 mA a wire
    # below 0.3 um, a contact 0.3 mA, Via1 to Via4 0.4 mA each. The block runs
    # to 125 C, so all are halved: the whole 3.5 mA needs 7 um of Metal1 or
    # 3.5 um of Metal2 to Metal5, and 24 contacts or 18 vias where it changes
    # layer. A contact column carries the share of the two fingers on either
    # side of it.
    variable loop_width     3.5     ;# um of Metal2 to Metal5
    variable loop_vias      18
    variable bar_width      8.0     ;# nbot and ptop bars on Metal3
    variable pin_height     4.0     ;# outp and outn on Metal4 to their pins
    variable rail_vss       6.0     ;# vss rail on Metal3
    variable rail_vdd       5.1     ;# vdd rail on Metal3
    variable strip_tail     0.20    ;# 0.2 mA a column, narrow Metal2 takes 0.3 mA
    variable strip_top      0.20    ;# 0.12 mA a column
    variable strip_switch_p 0.36    ;# 0.35 mA a column at 1 mA/um
    variable strip_switch_n 0.50    ;# 0.70 mA a column, half of it to each strap
    variable strip_small    0.30    ;# Metal2 area (M2.d) on short fingers
    variable least_area     0.144   ;# um2 of Metal2 or Metal3 (M2.d, M3.d)

    # --------------------------------------------------------------------------
    # Guard rings
    # --------------------------------------------------------------------------
    # A ring is as wide as a tie row and holds one row of cuts at the 0.34 um
    # pitch of the kit's tie generators. Its rows clear the switches' gate
    # rails on Metal1 by 0.345 um and their gates by 0.57 um of pSD (pSD.j1).
    variable ring_width     0.40
    variable ring_gap       0.60    ;# switch diffusion to a ring row

    # --------------------------------------------------------------------------
    # Generator geometry
    # --------------------------------------------------------------------------
    # Read from the MOS generator in ihp-sg13g2-fet.tcl (guard 0) and checked
    # on the GDS that it writes; layout::mos stops if a device lands elsewhere.
    variable column_edge    0.15    ;# first contact column from the diffusion edge
    variable column_extra   0.38    ;# column pitch is l plus this
    variable diffusion_end  0.30    ;# diffusion past the outer columns, both ends
    variable gate_row       0.22    ;# gate contact row from the diffusion edge
    variable contact_reach  0.37    ;# poly past the diffusion at a contact row
    variable end_cap        0.18    ;# poly past the diffusion without one
    variable well_margin    0.62    ;# n-well round a hv pmos
    variable rail_half      0.145   ;# half height of a gate rail on Metal2
    variable strip_end      0.15    ;# strip ends inside the diffusion
    variable via_inset      0.06    ;# via area inside its metals
    variable cut_pitch      0.48    ;# Via1 to Via4 cut and space in a large array

    # --------------------------------------------------------------------------
    # Matched arrays
    # --------------------------------------------------------------------------
    # Islands of one row stand 0.34 um apart, close enough that their
    # ThickGateOx and pSD merge, since apart they would need 0.86 um (TGO.e)
    # and 0.31 um (pSD.b) of space.
    variable island_gap     0.34
    variable half_gap       1.5     ;# tail row to each CMFB tail half, TGO.e kept

    variable level
    array set level {}
    variable windows {}
    variable legs {}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# Metals from layer 'from' to layer 'to' over one rectangle, with the vias
proc layout::stack {x1 y1 x2 y2 from to} {
    variable via_inset
    for {set k $from} {$k <= $to} {incr k} {
        rect m$k $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        # TopVia1 sits 0.1 um inside its Magic area and needs 0.42 um of TopMetal1
        set inset [expr {$k == 5 ? 0.32 : $via_inset}]
        rect via$k [+ $x1 $inset] [+ $y1 $inset] [- $x2 $inset] [- $y2 $inset]
    }
}

# Via array that takes the whole loop current from one layer to the next
proc layout::loop_vias {layer x1 y1 x2 y2} {
    variable cut_pitch
    variable loop_vias
    set cuts [expr {int(($x2 - $x1 + 0.28) / $cut_pitch) * int(($y2 - $y1 + 0.28) / $cut_pitch)}]
    if {$cuts < $loop_vias} {
        error "lvds_tx: $layer array at $x1 $y1 holds $cuts cuts, fewer than $loop_vias"
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc layout::loop_wire {name width} {
    variable loop_width
    if {$width < $loop_width - 1e-9} {
        error "lvds_tx: $name is $width um wide, less than $loop_width um"
    }
}

proc layout::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "lvds_tx: $message"
    }
}

proc layout::pin {name layer x1 y1 x2 y2 index class use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

proc layout::net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Substrate (p) or n-well (n) tie over one rectangle, contacted on Metal1
proc layout::tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    rect m1 [+ $x1 0.07] [+ $y1 0.07] [- $x2 0.07] [- $y2 0.07]
}

# Tie row centred on yc
proc layout::tie_row {kind x1 x2 yc} {
    tie $kind $x1 [- $yc 0.20] $x2 [+ $yc 0.20]
}

# Closed tie ring inside the box x1 y1 x2 y2, a row along the bottom and
# the top and a column at each span of columns, by default one at each end.
# Magic centres the cuts of each contact area on its own, so the column
# areas stop 0.2 um short of the rows, where two areas that met could set
# cuts closer than Cnt.b.
proc layout::ring {kind x1 y1 x2 y2 {columns {}}} {
    variable ring_width
    set diffusion [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    set contact   [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    if {$columns eq {}} {
        set columns [list $x1 [+ $x1 $ring_width] [- $x2 $ring_width] $x2]
    }
    tie $kind $x1 $y1 $x2 [+ $y1 $ring_width]
    tie $kind $x1 [- $y2 $ring_width] $x2 $y2
    foreach {xa xb} $columns {
        rect $diffusion $xa [+ $y1 $ring_width] $xb [- $y2 $ring_width]
        rect $contact [+ $xa 0.12] [+ $y1 $ring_width 0.2] [- $xb 0.12] [- $y2 $ring_width 0.2]
        rect m1 [+ $xa 0.07] [+ $y1 0.07] [- $xb 0.07] [- $y2 0.07]
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A MOS is placed by the lower left corner of its diffusion. The generator draws
# the contact columns, the gate contacts and, for more than one finger, the gate
# rails on Metal1 and Metal2. Strips, straps and all wiring are drawn here.
proc layout::mos {name key x y args} {
    variable contact_reach
    variable end_cap
    variable well_margin
    variable column_extra

    set entry [dict get $::sizes $key]
    set type [dict get $entry type]
    set w [dict get $entry finger_w]
    set l [dict get $entry l]
    set options [dict merge [dict create topc 1 botc 1 fingers [dict get $entry fingers] viagate 100] $args]
    set topc [dict get $options topc]
    set botc [dict get $options botc]
    set nf [dict get $options fingers]

    set span [span $key $nf]
    if {$type eq "sg13_hv_pmos"} {
        set llx [- $x $well_margin]
        set lly [- $y $well_margin]
        set urx [+ $x $span $well_margin]
    } else {
        set llx $x
        set lly [- $y [expr {$botc ? $contact_reach : $end_cap}]]
        set urx [+ $x $span]
    }
    box values [um $llx] [um $lly] [um $llx] [um $lly]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate [dict get $options viagate] conn_gates [expr {$nf > 1}] \
        topc $topc botc $botc

    select cell $name
    lassign [box values] bx1 by1 bx2
    select clear
    if {abs($bx1 - $llx) > 0.003 || abs($by1 - $lly) > 0.003 || abs($bx2 - $urx) > 0.003} {
        error "lvds_tx: $name is drawn from $bx1 $by1 to $bx2, expected $llx $lly to $urx"
    }
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend nets [expr {$j % 2 == 0 ? "drain" : "source"}]
    }
    return [dict create name $name type $type x $x y $y w $w l $l nf $nf \
                pitch [+ $l $column_extra] strip 0.2 nets $nets]
}

proc layout::col {device j} {
    variable column_edge
    return [expr {[dict get $device x] + $column_edge + $j * [dict get $device pitch]}]
}

proc layout::last {device} {
    return [col $device [dict get $device nf]]
}

proc layout::right {device} {
    variable diffusion_end
    return [expr {[dict get $device x] + [dict get $device nf] * [dict get $device pitch] + $diffusion_end}]
}

proc layout::top {device} {
    return [expr {[dict get $device y] + [dict get $device w]}]
}

proc layout::width {key} {
    return [span $key [dict get $::sizes $key fingers]]
}

# Diffusion length of a number of fingers of a size entry
proc layout::span {key fingers} {
    variable column_extra
    variable diffusion_end
    return [expr {$fingers * ([dict get $::sizes $key l] + $column_extra) + $diffusion_end}]
}

# Columns by net. A plain device has its drains on the even columns and its
# sources on the odd ones, and an array device carries the nets it was given.
proc layout::columns {device kind} {
    set list {}
    set j 0
    foreach net [dict get $device nets] {
        if {$kind eq "all" || $kind eq $net} {
            lappend list $j
        }
        incr j
    }
    return $list
}

proc layout::gate_y {device side} {
    variable gate_row
    if {$side eq "top"} {
        return [+ [top $device] $gate_row]
    }
    return [- [dict get $device y] $gate_row]
}

# Horizontal reach of the gate rail, or of the gate pad of a single finger
proc layout::gate_span {device} {
    if {[dict get $device nf] > 1} {
        return [list [col $device 0] [last $device]]
    }
    set l [dict get $device l]
    set centre [expr {([col $device 0] + [col $device 1]) / 2.0}]
    set half [expr {max(($l - 0.14 - ($l >= 0.42 ? 0.08 : 0.0)) / 2.0, 0.1)}]
    return [list [- $centre $half] [+ $centre $half]]
}

proc layout::gate_bar {device side x1 x2} {
    variable rail_half
    set yc [gate_y $device $side]
    rect m2 $x1 [- $yc $rail_half] $x2 [+ $yc $rail_half]
}

# Via1 and a Metal2 strip on every contact column, or on those of one net
proc layout::strips {device width {kind all}} {
    variable strip_end
    set y [dict get $device y]
    foreach j [columns $device $kind] {
        set xc [col $device $j]
        rect m2 [- $xc [/ $width 2.0]] [+ $y $strip_end] [+ $xc [/ $width 2.0]] [- [top $device] $strip_end]
        rect via1 [- $xc 0.1] [+ $y 0.2] [+ $xc 0.1] [- [top $device] 0.2]
    }
    dict set device strip $width
    return $device
}

# Reach of a loop strap past the diffusion, so that half a finger plus the
# reach makes a loop wire
proc layout::reach {w} {
    variable loop_width
    return [max 0.6 [expr {$loop_width + 0.3 - $w / 2.0}]]
}

# Lower and upper Metal3 straps of a loop device, each over half the fingers
proc layout::halves {device} {
    set y [dict get $device y]
    set w [dict get $device w]
    set reach [reach $w]
    set lower [list [- $y $reach] [+ $y [/ $w 2.0] -0.3]]
    set upper [list [+ $y [/ $w 2.0] 0.3] [+ $y $w $reach]]
    loop_wire "a strap of [dict get $device name]" [- [lindex $lower 1] [lindex $lower 0]]
    return [list $lower $upper]
}

# Metal3 strap with Via2 onto the strips of one kind of column
proc layout::strap {device kind y1 y2 {x1 {}} {x2 {}}} {
    variable strip_end
    variable via_inset
    if {$x1 eq {}} {set x1 [- [col $device 0] 0.3]}
    if {$x2 eq {}} {set x2 [+ [last $device] 0.3]}
    rect m3 $x1 $y1 $x2 $y2
    set half [/ [dict get $device strip] 2.0]
    set v1 [max [+ $y1 $via_inset] [+ [dict get $device y] $strip_end 0.05]]
    set v2 [min [- $y2 $via_inset] [- [top $device] $strip_end 0.05]]
    if {$v2 - $v1 < 0.2 - 1e-6} {
        error "lvds_tx: [dict get $device name] leaves no room for Via2 between [um $v1] and [um $v2] on its $kind columns"
    }
    foreach j [columns $device $kind] {
        set xc [col $device $j]
        if {$xc - $half >= $x1 - 0.001 && $xc + $half <= $x2 + 0.001} {
            rect via2 [- $xc $half] $v1 [+ $xc $half] $v2
        }
    }
}

# Strip of one column carried on Metal2 to a tie row, with Via1 onto its Metal1
proc layout::tie_column {device j yc} {
    variable strip_end
    set xc [col $device $j]
    if {$yc > [top $device]} {
        rect m2 [- $xc 0.1] [- [top $device] $strip_end] [+ $xc 0.1] [+ $yc 0.15]
    } else {
        rect m2 [- $xc 0.1] [- $yc 0.15] [+ $xc 0.1] [+ [dict get $device y] $strip_end]
    }
    rect m1 [- $xc 0.2] [- $yc 0.2] [+ $xc 0.2] [+ $yc 0.2]
    rect via1 [- $xc 0.1] [- $yc 0.1] [+ $xc 0.1] [+ $yc 0.1]
}

# ------------------------------------------------------------------------------
# Matched arrays
# ------------------------------------------------------------------------------
# Finger labels of the tail mirror from the left: the diode fingers at the
# centre and the tail fingers split evenly about them, or for an even diode
# count one tail finger at the centre between the diode's two halves
proc layout::mirror_labels {diode tail} {
    if {$diode % 2 == 1} {
        set side [expr {$tail / 2}]
        return [concat [lrepeat $side tail] [lrepeat $diode bias] [lrepeat $side tail]]
    }
    set side [expr {($tail - 1) / 2}]
    set half [lrepeat [expr {$diode / 2}] bias]
    return [concat [lrepeat $side tail] $half tail $half [lrepeat $side tail]]
}

# ABBA pairs of two devices of count fingers each
proc layout::abba_labels {a b count} {
    set labels {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend labels $a $b $b $a
    }
    return $labels
}

# Runs of equal labels, each as the label and its length
proc layout::runs {labels} {
    set runs {}
    foreach label $labels {
        if {[llength $runs] > 0 && [lindex $runs end 0] eq $label} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $label 1]
        }
    }
    return $runs
}

# Length of a row of runs between its two dummies
proc layout::row_span {labels kinds} {
    variable island_gap
    set runs [runs $labels]
    set key [dict get $kinds [lindex $runs 0 0] key]
    set length [expr {2.0 * ([span $key 1] + $island_gap) - $island_gap}]
    foreach run $runs {
        lassign $run label count
        set length [expr {$length + [span [dict get $kinds $label key] $count] + $island_gap}]
    }
    return $length
}

# A dummy finger of a size entry with its gate contact on one side. Gate,
# source and drain are joined on Metal1 and carried to the tie row at
# rail_y. The gate contact has no Via1, so a gate rail on Metal2 may pass.
proc layout::dummy {name key x y side rail_y} {
    set device [mos $name $key $x $y fingers 1 viagate 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
    set yg [gate_y $device $side]
    set x1 [- [col $device 0] 0.13]
    set x2 [+ [col $device 1] 0.13]
    foreach j {0 1} {
        set xc [col $device $j]
        if {$side eq "bottom"} {
            rect m1 [- $xc 0.13] $yg [+ $xc 0.13] [+ [dict get $device y] 0.4]
        } else {
            rect m1 [- $xc 0.13] [- [top $device] 0.4] [+ $xc 0.13] $yg
        }
    }
    rect m1 $x1 [min [- $yg 0.105] $rail_y] $x2 [max [+ $yg 0.105] $rail_y]
    leg $rail_y $x1 $x2
    return $device
}

# Metal1 legs that meet a tie row, by the row's height. A tie stack that
# stood beside one would leave a notch of Metal1 narrower than M1.b.
proc layout::leg {rail_y x1 x2} {
    variable legs
    dict lappend legs [um $rail_y] [list $x1 $x2]
}

# Tie stacks every 6 um along a tie row from x1 to x2, each 1 um wide, on
# Metal1 to Metal3, kept 0.5 um clear of the legs that meet the row or
# covering one whole
proc layout::tie_stacks {yc x1 x2} {
    variable legs
    set taken [expr {[dict exists $legs [um $yc]] ? [dict get $legs [um $yc]] : {}}]
    for {set xs $x1} {$xs + 1.0 <= $x2} {set xs [+ $xs 6.0]} {
        set clear 1
        foreach span $taken {
            lassign $span l1 l2
            if {$xs - 0.5 < $l2 && $xs + 1.5 > $l1 && !($xs <= $l1 && $xs + 1.0 >= $l2)} {
                set clear 0
            }
        }
        if {$clear} {
            stack $xs [- $yc 0.3] [+ $xs 1.0] [+ $yc 0.3] 1 3
        }
    }
}

# A row of islands from x at height y, one device a run, between two dummies
# whose gate contacts lie on dummy_side. Each label names its size entry, its
# drain and source nets and its gate contacts in kinds. In the first island
# the source faces the next island, and every later island starts on a
# source, so the sources meet across each gap. A single finger takes only the
# lower gate contact where its kind allows both, because alone its upper Metal2
# pad would fall below the least Metal2 area (M2.d).
proc layout::islands {name labels x y kinds strip dummy_side rail_y} {
    variable island_gap
    set runs [runs $labels]
    set key [dict get $kinds [lindex $runs 0 0] key]
    set left [dummy ${name}_dl $key $x $y $dummy_side $rail_y]
    set xi [+ [right $left] $island_gap]
    set devices {}
    set index 0
    foreach run $runs {
        lassign $run label count
        set kind [dict get $kinds $label]
        set topc [expr {[dict get $kind topc] && ($count > 1 || ![dict get $kind botc])}]
        set device [mos ${name}_$index [dict get $kind key] $xi $y fingers $count \
            topc $topc botc [dict get $kind botc]]
        set nets {}
        for {set j 0} {$j <= $count} {incr j} {
            set from_source [expr {$index == 0 ? $count - $j : $j}]
            lappend nets [dict get $kind [expr {$from_source % 2 == 0 ? "source" : "drain"}]]
        }
        dict set device nets $nets
        dict set device label $label
        lappend devices [strips $device $strip]
        set xi [+ [right $device] $island_gap]
        incr index
    }
    set right_dummy [dummy ${name}_dr $key $xi $y $dummy_side $rail_y]
    return [dict create devices $devices x1 $x x2 [right $right_dummy]]
}

# Window round an array for the layout figures
proc layout::window {name x1 y1 x2 y2} {
    variable windows
    lappend windows [list $name [um $x1] [um $y1] [um $x2] [um $y2]]
}

# Centre of a row of devices, between its first and last columns
proc layout::centre {devices} {
    return [expr {([col [lindex $devices 0] 0] + [last [lindex $devices end]]) / 2.0}]
}

# The devices of a row drawn for one label
proc layout::labelled {devices label} {
    set list {}
    foreach device $devices {
        if {[dict get $device label] eq $label} {
            lappend list $device
        }
    }
    return $list
}

# Every column of a net in a row of devices, as x centres
proc layout::net_columns {devices net} {
    set list {}
    foreach device $devices {
        foreach j [columns $device $net] {
            lappend list [col $device $j]
        }
    }
    return $list
}

# ------------------------------------------------------------------------------
# Predriver inverters
# ------------------------------------------------------------------------------
# A slot holds the pmos in the p band above the nmos in the n band. On the left
# predriver the gate wire runs on the left of the slot and the output bar on the
# right. The right predriver is mirrored, so that each link to the next stage
# stays within two neighbouring slots.
proc layout::inverter {name pkey nkey x side} {
    variable level
    variable via_inset
    set body [max [width $pkey] [width $nkey]]
    if {$side eq "left"} {
        set xg [+ $x 0.35]
        set xd [+ $x 1.2]
        set xo [+ $xd $body 1.0]
    } else {
        set xo [+ $x 0.6]
        set xd [+ $x 1.6]
        set xg [+ $xd $body 0.85]
    }
    set wp [dict get $::sizes $pkey finger_w]
    set wn [dict get $::sizes $nkey finger_w]
    set p [strips [mos ${name}p $pkey $xd [- $level(pband_top) $wp] topc 0 botc 1] [inverter_strip $wp]]
    set n [strips [mos ${name}n $nkey $xd $level(nband) topc 1 botc 0] [inverter_strip $wn]]

    # Sources to the tie rows
    foreach j [columns $p source] {
        tie_column $p $j $level(ntie_p)
    }
    foreach j [columns $n source] {
        tie_column $n $j $level(ptie_n)
    }

    # Drains to the output bar. A strap covers half the finger, or on a short
    # finger as much of it as one row of Via2 needs.
    set room [+ 0.2 [* 2 $via_inset]]
    set p_low [+ [dict get $p y] 0.2]
    set p_high [+ [dict get $p y] [max [/ $wp 2.0] [+ 0.2 $room]]]
    set n_low [- [top $n] [max [/ $wn 2.0] [+ 0.2 $room]]]
    set n_high [- [top $n] 0.2]
    if {$side eq "left"} {
        strap $p drain $p_low $p_high [- [col $p 0] 0.3] [+ $xo 0.2]
        strap $n drain $n_low $n_high [- [col $n 0] 0.3] [+ $xo 0.2]
    } else {
        strap $p drain $p_low $p_high [- $xo 0.2] [+ [last $p] 0.3]
        strap $n drain $n_low $n_high [- $xo 0.2] [+ [last $n] 0.3]
    }
    rect m3 [- $xo 0.2] $n_low [+ $xo 0.2] $p_high

    # Gate wire between the two gate rows
    set yp [gate_y $p bottom]
    set yn [gate_y $n top]
    rect m2 [- $xg 0.15] [- $yn 0.145] [+ $xg 0.15] [+ $yp 0.145]
    foreach device [list $p $n] row {bottom top} {
        lassign [gate_span $device] g1 g2
        if {$side eq "left"} {
            gate_bar $device $row [- $xg 0.15] $g2
        } else {
            gate_bar $device $row $g1 [+ $xg 0.15]
        }
    }
    return [dict create gate $xg out $xo out_low $n_low out_high $p_high \
                end [expr {$side eq "left" ? $xo + 0.6 : $xg + 0.35}]]
}

# Width of an inverter's strips. A drain strip meets Metal3 only through its
# Via2, so on a short finger it widens to the least Metal2 area.
proc layout::inverter_strip {w} {
    variable strip_end
    variable least_area
    set length [- $w [* 2 $strip_end]]
    return [max 0.2 [expr {ceil($least_area / $length / 0.01 - 1e-6) * 0.01}]]
}

# Length that an inverter takes along the predriver row
proc layout::inverter_span {pkey nkey} {
    return [expr {2.8 + max([width $pkey], [width $nkey])}]
}

# Output bar of one inverter to the gate wire of the next, on Metal3 at y
proc layout::link {from to y} {
    set xo [dict get $from out]
    set xg [dict get $to gate]
    rect m3 [min [- $xo 0.2] [- $xg 0.2]] [- $y 0.2] [max [+ $xo 0.2] [+ $xg 0.2]] [+ $y 0.2]
    rect via2 [- $xg 0.1] [- $y 0.1] [+ $xg 0.1] [+ $y 0.1]
}

# Output bar to the top gate rail of a switch: Metal3 across at y, Metal2 down
# at xd and along the rail to its end xe
proc layout::drive {from y xd switch xe} {
    set xo [dict get $from out]
    set rail [gate_y $switch top]
    rect m3 [- $xo 0.2] [min $y [dict get $from out_low]] [+ $xo 0.2] [max $y [dict get $from out_high]]
    rect m3 [min [- $xo 0.2] [- $xd 0.2]] [- $y 0.2] [max [+ $xo 0.2] [+ $xd 0.2]] [+ $y 0.2]
    rect via2 [- $xd 0.1] [- $y 0.1] [+ $xd 0.1] [+ $y 0.1]
    rect m2 [- $xd 0.15] [min $y [- $rail 0.145]] [+ $xd 0.15] [max [+ $y 0.15] [+ $rail 0.145]]
    gate_bar $switch top [min [- $xd 0.15] $xe] [max [+ $xd 0.15] $xe]
}

# Input track on Metal4 down to a gate wire
proc layout::drop {inverter y} {
    set xg [dict get $inverter gate]
    stack [- $xg 0.3] [- $y 0.3] [+ $xg 0.3] [+ $y 0.3] 2 4
}

# ==============================================================================
# Block
# ==============================================================================
drc off
box 0 0 0 0
load lvds_tx -silent
snap internal
units microns
box values 0um 0um 0um 0um

namespace eval layout {

    # --------------------------------------------------------------------------
    # Sizes that the generator can draw
    # --------------------------------------------------------------------------
    # Every fault is gathered first, so that one run names them all and draws
    # nothing.
    set faults [sizes::drawable $::sizes]
    if {[llength $faults] > 0} {
        error "lvds_tx: [join $faults "\nlvds_tx: "]"
    }

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    # From the bottom: the vss rail, the tail mirror with the CMFB tail
    # halves, the switch quad with half the predriver on either side, the top
    # array with the CMFB amplifier on its right and the vdd rail. Right of
    # the column stand the corridor, the sense resistors and the Miller
    # capacitor. Every level and every region follows from the sizes and the
    # spacings below, and the outline from what the block holds.
    set w_tail      [dict get $::sizes tail finger_w]
    set w_tail_row  [max $w_tail [dict get $::sizes bias_diode finger_w] [dict get $::sizes ota_tail finger_w]]
    set w_switch_n  [dict get $::sizes switch_n finger_w]
    set w_switch_p  [dict get $::sizes switch_p finger_w]
    set w_top       [dict get $::sizes top finger_w]
    set w_pair      [dict get $::sizes ota_pair finger_w]
    set w_load      [dict get $::sizes ota_load finger_w]
    set sense_w     [dict get $::sizes sense w]
    set sense_l     [dict get $::sizes sense l]
    set sense_reach [+ $sense_l 0.86]

    # Spacings
    set pin_length      2.0     ;# pins on the left edge
    set spine_width     1.0     ;# vss and vdd spines on Metal1 beside the pins
    set gap_predriver   3.9
    set gap_switch      3.0
    set gap_corridor    0.6
    set tie_pitch       2.0     ;# between neighbouring tie rows and their Metal1 lines
    set tie_reach       1.8     ;# tie row below the n band, above the p band and the top
    set well_space      1.8     ;# p-well between n-wells on different nets (NW.b1)
    set well_to_active  0.62    ;# n-well to N+ Activ or a substrate tie in ThickGateOx (NW.d1, NW.f1)
    set tie_gap         0.5     ;# switch diffusion to the columns of its ring, ThickGateOx stays whole
    set tie_width       1.0     ;# well ties at the outer ends of the switch pair
    set inputs_to_pband 2.5     ;# predriver input tracks below the p band
    set ptop_height     4.0     ;# ptop route from its bar to the capacitor
    set vref_rise       4.0     ;# pair's top above the top array's lower edge, vref over vcmfb
    set sense_gap       2.5     ;# vss spine to the first sense resistor
    set cap_gap         3.0     ;# sense resistors to the capacitor
    set cap_space       1.8     ;# between Miller units
    set cap_margin      1.0     ;# capacitor to the rails

    # Levels, from the bottom
    set level(ptie_bottom) [- $rail_vss 0.4]
    set level(tail)        [+ $rail_vss 1.6]
    set level(ptie_tail)   [+ $level(tail) $w_tail_row 2.0]
    set level(otail_route) [+ $level(ptie_tail) 1.5]
    set level(ptie_n)      [+ $level(ptie_tail) $tie_pitch]
    set level(nband)       [+ $level(ptie_n) $tie_reach]
    set level(nband_top)   [+ $level(nband) $w_switch_n]
    set level(gate_n)      [+ $level(nband_top) 1.2]
    set level(link)        [+ $level(nband_top) 2.0]
    set level(outp)        [+ $level(nband_top) [reach $w_switch_n] 0.4]
    set level(outn)        [+ $level(outp) $pin_height 0.6]
    set level(inn)         [+ $level(outn) $pin_height 0.9]
    set level(inp)         [+ $level(inn) 1.0]
    set level(pband)       [max [+ $level(inp) $inputs_to_pband] \
                                [+ $level(outn) $pin_height [reach $w_switch_p] 0.35]]
    set level(pband_top)   [+ $level(pband) $w_switch_p]
    set level(over_p)      [+ $level(pband_top) 1.0]
    set level(nring_low)   [- $level(nband) $ring_gap $ring_width]
    set level(nring_high)  [+ $level(nband_top) $ring_gap $ring_width]
    set level(well_low)    [- $level(pband) $ring_gap $ring_width $well_margin]
    set level(well_high)   [+ $level(pband_top) $ring_gap $ring_width $well_margin]
    set level(guard_low)   [- $level(well_low) $well_to_active $ring_width]
    set level(guard_high)  [+ $level(well_high) $well_to_active $ring_width]
    set level(ntie_p)      [max [+ $level(pband_top) $tie_reach] [+ $level(guard_high) 0.4]]
    set level(ptop_route)  [+ $level(ntie_p) 1.0]
    set y_sense            [+ $level(pband) 0.5]
    set y_vcms             [+ $y_sense $sense_reach 0.3]

    # The top array clears the ptop route and keeps NW.b1 from the switch
    # well and its guard ring. The CMFB pair below its right end keeps its tie
    # row clear of the predriver wells and its vcms line above the sense
    # resistors.
    set top_least [max [+ $level(ptop_route) $ptop_height 1.0] \
                       [+ $level(well_high) $well_space 0.92] \
                       [+ $level(guard_high) $well_to_active 0.92]]
    set ota_least [max [+ $level(ntie_p) 0.92 $well_to_active 0.2 $tie_reach] [+ $y_vcms 0.82]]
    set level(top)         [max $top_least [+ $ota_least $w_pair [- $vref_rise]]]
    set level(top_high)    [+ $level(top) $w_top]
    set level(ntie_top)    [+ $level(top_high) $tie_reach]
    set level(vdd_rail)    [+ $level(top_high) 1.4]
    set level(height)      [+ $level(vdd_rail) $rail_vdd]
    set level(ota)         [+ $level(top) $vref_rise [- $w_pair]]
    set level(ptie_ota)    [- $level(ota) $tie_reach]

    # Rows of the tail mirror, the CMFB tail halves and the CMFB amplifier
    set mirror_kinds [dict create \
        tail [dict create key tail       drain nbot  source vss topc 1 botc 1] \
        bias [dict create key bias_diode drain ibias source vss topc 0 botc 1]]
    set pair_kinds [dict create \
        insense [dict create key ota_pair drain omirror source otail topc 0 botc 1] \
        inref   [dict create key ota_pair drain vcmfb   source otail topc 1 botc 0]]
    set load_kinds [dict create \
        loadd [dict create key ota_load drain omirror source vdd topc 0 botc 1] \
        loado [dict create key ota_load drain vcmfb   source vdd topc 0 botc 1]]
    set tail_labels   [mirror_labels [dict get $::sizes bias_diode fingers] [dict get $::sizes tail fingers]]
    set pair_labels   [abba_labels insense inref [dict get $::sizes ota_pair fingers]]
    set load_labels   [abba_labels loadd loado [dict get $::sizes ota_load fingers]]
    set half_count    [expr {[dict get $::sizes ota_tail fingers] / 2}]
    set half_row      [+ [* 2 [span ota_tail 1]] [* 2 $island_gap] [span ota_tail $half_count]]
    set riser_offset  0.6       ;# ibias riser beside each CMFB tail half

    # Left edge: the spines beside the pins, then the predriver, moved right
    # where the tail mirror's row or the top array reaches past it
    set x_spine        [+ $pin_length 0.5]
    set left_predriver 0.0
    foreach {pkey nkey} {pre_first_p pre_first_n pre_pgate_p pre_pgate_n pre_first_p pre_first_n pre_ngate_p pre_ngate_n} {
        set left_predriver [+ $left_predriver [inverter_span $pkey $nkey]]
    }
    set quad_offset [+ $left_predriver $gap_predriver [width switch_p] [/ $gap_switch 2.0]]
    set mirror_half [+ [/ [row_span $tail_labels $mirror_kinds] 2.0] $half_gap $half_row $riser_offset 0.15]
    set top_half    [+ [/ [width top] 2.0] $island_gap [span top 1] 0.92]
    set x_predriver [max [+ $x_spine $spine_width 1.5] \
                         [- [+ $x_spine $spine_width 1.5 [max $mirror_half $top_half]] $quad_offset]]

    foreach {name value} [list "the vss rail" $rail_vss "the vdd rail" $rail_vdd \
                              "the nbot and ptop bars" $bar_width "the output pin tracks" $pin_height] {
        loop_wire $name $value
    }
    foreach key {pre_first_n pre_pgate_n pre_ngate_n} {
        require {[dict get $::sizes $key finger_w] <= $w_switch_n} "$key is wider than switch_n"
    }
    foreach key {pre_first_p pre_pgate_p pre_ngate_p} {
        require {[dict get $::sizes $key finger_w] <= $w_switch_p} "$key is wider than switch_p"
    }
    require {$level(outn) + $pin_height <= $level(pband) - [reach $w_switch_p] - 0.35} \
        "the output tracks overrun the plates between the switch pairs"
    require {$gap_switch - 2 * $tie_gap >= $tie_width} "the gap between the pmos switches holds no well tie"
    require {$level(guard_low) - $level(nring_high) >= $ring_gap} \
        "the guard ring of the switch well meets the ring of the nmos switches"
    require {$level(ota) - 0.22 + 0.3 + 0.21 <= $level(top) - 0.22 - 0.4} \
        "ota_pair: fingers of $w_pair um put the vcms line over the vcmfb line of the top array"
    require {$level(ota) + $w_pair + 0.62 <= $level(top_high) - $w_load - 0.92} \
        "ota_pair: fingers of $w_pair um reach the n-well of the CMFB load"

    # --------------------------------------------------------------------------
    # Predriver, left: chains pp and np from inn
    # --------------------------------------------------------------------------
    set pp1 [inverter pp1 pre_first_p pre_first_n $x_predriver left]
    set pp2 [inverter pp2 pre_pgate_p pre_pgate_n [dict get $pp1 end] left]
    set np1 [inverter np1 pre_first_p pre_first_n [dict get $pp2 end] left]
    set np2 [inverter np2 pre_ngate_p pre_ngate_n [dict get $np1 end] left]
    link $pp1 $pp2 $level(link)
    link $np1 $np2 $level(link)

    # --------------------------------------------------------------------------
    # Switch quad
    # --------------------------------------------------------------------------
    set x_swpp [+ [dict get $np2 end] $gap_predriver]
    set x_swpn [+ $x_swpp [width switch_p] $gap_switch]
    set x_quad [/ [+ $x_swpp $x_swpn [width switch_p]] 2.0]
    set x_swnp [- [+ $x_swpp [/ [width switch_p] 2.0]] [/ [width switch_n] 2.0]]
    set x_swnn [- [+ $x_swpn [/ [width switch_p] 2.0]] [/ [width switch_n] 2.0]]

    set swpp [strips [mos swpp switch_p $x_swpp $level(pband)] $strip_switch_p]
    set swpn [strips [mos swpn switch_p $x_swpn $level(pband)] $strip_switch_p]
    set swnp [strips [mos swnp switch_n $x_swnp $level(nband)] $strip_switch_n]
    set swnn [strips [mos swnn switch_n $x_swnn $level(nband)] $strip_switch_n]

    # Straps: the drains face each other across the band between the pairs
    lassign [halves $swnp] swn_low swn_high
    lassign [halves $swpp] swp_low swp_high
    set x_nbot [list [- [col $swnp 0] 0.3] [+ [last $swnn] 0.3]]
    set x_ptop [list [- [col $swpp 0] 0.3] [+ [last $swpn] 0.3]]
    strap $swnp source {*}$swn_low {*}$x_nbot
    strap $swnn source {*}$swn_low {*}$x_nbot
    strap $swnp drain {*}$swn_high
    strap $swnn drain {*}$swn_high
    strap $swpp source {*}$swp_high {*}$x_ptop
    strap $swpn source {*}$swp_high {*}$x_ptop
    strap $swpp drain {*}$swp_low
    strap $swpn drain {*}$swp_low

    # Switch well on ptop, ringed by its N+ ties: a row below and above the
    # pair and a column at both ends and between the switches, so that each
    # switch stands in a ring of its own. The columns are stacked up to the
    # upper strap, which reaches out over the end columns only below the gate
    # tracks.
    set y_ties [list [lindex $swp_high 0] [- $level(pband_top) 0.3]]
    require {[lindex $y_ties 1] - [lindex $y_ties 0] >= 0.6} "switch_p is too narrow for the ptop tie vias"
    set x_ties [list [- $x_swpp $tie_gap $tie_width] [- $x_swpp $tie_gap] \
                    [+ [right $swpp] $tie_gap] [- $x_swpn $tie_gap] \
                    [+ [right $swpn] $tie_gap] [+ [right $swpn] $tie_gap $tie_width]]
    set x_switch_well [list [- [lindex $x_ties 0] $well_margin] [+ [lindex $x_ties end] $well_margin]]
    rect nwell [lindex $x_switch_well 0] $level(well_low) [lindex $x_switch_well 1] $level(well_high)
    ring n [lindex $x_ties 0] [+ $level(well_low) $well_margin] \
        [lindex $x_ties end] [- $level(well_high) $well_margin] $x_ties
    foreach {x1 x2} $x_ties {
        stack [+ $x1 0.1] [lindex $y_ties 0] [- $x2 0.1] [lindex $y_ties 1] 1 3
    }
    rect m3 [+ [lindex $x_ties 0] 0.1] [lindex $y_ties 0] [- [lindex $x_ties end] 0.1] [lindex $y_ties 1]

    # Guard rings on vss: one round the switch well and one round both nmos
    # switches, joined on Metal1 to each other and to the tie row below at
    # the columns of the inner ring and at the centre
    set x_guard [list [- [lindex $x_switch_well 0] $well_to_active $ring_width] \
                      [+ [lindex $x_switch_well 1] $well_to_active $ring_width]]
    set x_nring [list [- $x_swnp $tie_gap $ring_width] [+ [right $swnn] $tie_gap $ring_width]]
    ring p [lindex $x_guard 0] $level(guard_low) [lindex $x_guard 1] $level(guard_high)
    ring p [lindex $x_nring 0] $level(nring_low) [lindex $x_nring 1] $level(nring_high)
    foreach x [list [+ [lindex $x_nring 0] 0.2] $x_quad [- [lindex $x_nring 1] 0.2]] {
        rect m1 [- $x 0.3] $level(ptie_n) [+ $x 0.3] [+ $level(nring_low) 0.2]
        rect m1 [- $x 0.3] [- $level(nring_high) 0.2] [+ $x 0.3] [+ $level(guard_low) 0.2]
    }
    window switch_quad [- [lindex $x_guard 0] 1.0] [- $level(nring_low) 1.0] \
        [+ [lindex $x_guard 1] 1.0] [+ $level(guard_high) 1.0]

    # Output plates from the pmos drains down to the nmos drains
    set outp_plate [list [- [col $swnp 0] 0.3] [+ [last $swnp] 0.3]]
    set outn_plate [list [- [col $swnn 0] 0.3] [+ [last $swnn] 0.3]]
    loop_wire "the outp plate" [- [lindex $outp_plate 1] [lindex $outp_plate 0]]
    foreach plate [list $outp_plate $outn_plate] {
        rect m3 [lindex $plate 0] [lindex $swn_high 1] [lindex $plate 1] [lindex $swp_low 0]
    }

    # --------------------------------------------------------------------------
    # Predriver, right: chains nn and pn from inp, mirrored
    # --------------------------------------------------------------------------
    set x_predriver_right [+ [right $swpn] $gap_predriver]
    require {[lindex $x_nring 0] >= [dict get $np2 end] && [lindex $x_nring 1] <= $x_predriver_right} \
        "the ring of the nmos switches reaches into a predriver"
    set nn2 [inverter nn2 pre_ngate_p pre_ngate_n $x_predriver_right right]
    set nn1 [inverter nn1 pre_first_p pre_first_n [dict get $nn2 end] right]
    set pn2 [inverter pn2 pre_pgate_p pre_pgate_n [dict get $nn1 end] right]
    set pn1 [inverter pn1 pre_first_p pre_first_n [dict get $pn2 end] right]
    link $nn1 $nn2 $level(link)
    link $pn1 $pn2 $level(link)

    # Last stages to the switch gates
    drive $pp2 $level(over_p) [- $x_swpp 1.4] $swpp [col $swpp 0]
    drive $np2 $level(gate_n) [- $x_swnp 1.4] $swnp [col $swnp 0]
    drive $pn2 $level(over_p) [+ [right $swpn] 1.4] $swpn [last $swpn]
    drive $nn2 $level(gate_n) [+ [right $swnn] 1.4] $swnn [last $swnn]

    # Corridor on the right of the column: otail on Metal3, vss spine on Metal2.
    # It keeps clear of the tail mirror's ibias rail and of the CMFB pair's
    # otail band, which runs out to it.
    set x_column    [max [+ [dict get $pn1 end] $gap_corridor] [+ $x_quad $mirror_half 1.0] \
                         [+ $x_quad $top_half -0.92 3.0 [row_span $pair_labels $pair_kinds] 1.5]]
    set x_otail     [+ $x_column 0.25]
    set x_vss       [+ $x_column 1.5]
    set x_vss_edge  [+ $x_vss 0.6]

    # --------------------------------------------------------------------------
    # Tail mirror and CMFB tail
    # --------------------------------------------------------------------------
    # One row centred on the switch quad, with the diode at its centre and a
    # dummy at each end. The CMFB tail stands in two halves, one beyond each
    # end of the row, each a row of its own between dummies and centred on the
    # mirror's height, so both share the diode's centroid.
    set y_tail $level(tail)
    set x_row  [- $x_quad [/ [row_span $tail_labels $mirror_kinds] 2.0]]
    set mirror [islands mirror $tail_labels $x_row $y_tail $mirror_kinds $strip_tail bottom $level(ptie_bottom)]
    set tail_devices [dict get $mirror devices]
    set tail [lindex $tail_devices 0]

    lassign [halves $tail] tail_low tail_high
    set x_vss_plate [list [- [col $tail 0] 0.3] [+ [last [lindex $tail_devices end]] 0.3]]
    foreach device $tail_devices {
        strap $device vss {*}$tail_low {*}$x_vss_plate
        strap $device nbot {*}$tail_high {*}$x_vss_plate
    }
    rect m3 [lindex $x_vss_plate 0] 0 [lindex $x_vss_plate 1] [lindex $tail_low 1]

    # Diode drains down to the ibias rail under the row
    set y_ibias [gate_y $tail bottom]
    foreach x [net_columns $tail_devices ibias] {
        rect m2 [- $x 0.1] $y_ibias [+ $x 0.1] [+ $y_tail 0.15]
    }

    # CMFB tail halves, the left one with its drain at its outer end and the
    # right one mirrored
    set w_otail     [dict get $::sizes ota_tail finger_w]
    set y_half      [+ $y_tail [/ [- $w_tail $w_otail] 2.0]]
    set dummy_span  [span ota_tail 1]
    set x_halves    [list [- [dict get $mirror x1] $half_gap $half_row] [+ [dict get $mirror x2] $half_gap]]
    set otail_halves {}
    set x_risers {}
    foreach side {left right} x0 $x_halves {
        dummy otail_${side}_dl ota_tail $x0 $y_half bottom $level(ptie_bottom)
        set half [mos otail_$side ota_tail [+ $x0 $dummy_span $island_gap] $y_half \
            fingers $half_count topc 1 botc 0]
        set nets {}
        for {set j 0} {$j <= $half_count} {incr j} {
            lappend nets [expr {($half_count - $j) % 2 == 0 ? "vss" : "otail"}]
        }
        dict set half nets [expr {$side eq "left" ? $nets : [lreverse $nets]}]
        set half [strips $half $strip_small otail]
        dummy otail_${side}_dr ota_tail [+ [right $half] $island_gap] $y_half bottom $level(ptie_bottom)
        lappend otail_halves $half

        # Sources on Metal1 down to the tie row, drains up to Metal4
        foreach j [columns $half vss] {
            set xc [col $half $j]
            rect m1 [- $xc 0.13] $level(ptie_bottom) [+ $xc 0.13] [+ $y_half 0.4]
            leg $level(ptie_bottom) [- $xc 0.13] [+ $xc 0.13]
        }
        foreach j [columns $half otail] {
            set xc [col $half $j]
            stack [- $xc 0.2] [+ $y_half $strip_end] [+ $xc 0.2] [- [top $half] $strip_end] 2 4
            rect m4 [- $xc 0.2] [+ $y_half $strip_end] [+ $xc 0.2] [+ $level(otail_route) 0.3]
        }

        # ibias rises beside the outer dummy to the upper gate contacts
        set x_riser [expr {$side eq "left" ? $x0 - $riser_offset : $x0 + $half_row + $riser_offset}]
        set y_gate  [gate_y $half top]
        lassign [gate_span $half] g1 g2
        rect m2 [- $x_riser 0.15] [- $y_ibias 0.145] [+ $x_riser 0.15] [+ $y_gate 0.145]
        rect m2 [min [- $x_riser 0.15] $g1] [- $y_gate 0.145] [max [+ $x_riser 0.15] $g2] [+ $y_gate 0.145]
        lappend x_risers $x_riser
    }

    # ibias rail from the pin under the whole row to the right riser
    rect m2 0 [- $y_ibias 0.145] [+ [lindex $x_risers end] 0.15] [+ $y_ibias 0.145]

    window tail_mirror [- [lindex $x_halves 0] 1.0] [- $level(ptie_bottom) 0.5] \
        [+ [lindex $x_halves 1] $half_row 1.0] [+ $level(ptie_tail) 0.5]

    # otail from both halves on Metal4 to the corridor, up which it climbs on
    # Metal3
    set x_left_drain [lindex [net_columns [lrange $otail_halves 0 0] otail] 0]
    rect m4 [- $x_left_drain 0.2] [- $level(otail_route) 0.3] [+ $x_otail 0.3] [+ $level(otail_route) 0.3]
    rect via3 [- $x_otail 0.15] [- $level(otail_route) 0.15] [+ $x_otail 0.15] [+ $level(otail_route) 0.15]

    # nbot bar up to the nmos switch sources
    set x_bar [list [- $x_quad [/ $bar_width 2.0]] [+ $x_quad [/ $bar_width 2.0]]]
    rect m3 [lindex $x_bar 0] [lindex $tail_high 1] [lindex $x_bar 1] [lindex $swn_low 0]

    # --------------------------------------------------------------------------
    # Top array
    # --------------------------------------------------------------------------
    # One device between two dummies whose gate contacts face the vdd ties
    set top_dummy [span top 1]
    set x_top_row [- $x_quad [/ [width top] 2.0] $island_gap $top_dummy]
    dummy top_dl top $x_top_row $level(top) top $level(ntie_top)
    set x_top [+ $x_top_row $top_dummy $island_gap]
    set top [strips [mos top top $x_top $level(top)] $strip_top]
    dummy top_dr top [+ [right $top] $island_gap] $level(top) top $level(ntie_top)
    set top_right [+ [right $top] $island_gap $top_dummy]
    window top [- $x_top_row 1.0] [- $level(top) 1.0] [+ $top_right 1.0] [+ $level(ntie_top) 0.5]
    lassign [halves $top] top_low top_high
    strap $top drain {*}$top_low
    strap $top source [lindex $top_high 0] $level(vdd_rail)

    # ptop bar from the pmos switch sources up to the top drains, labelled so
    # that the own checks name the switch well's net
    rect m3 [lindex $x_bar 0] [lindex $swp_high 1] [lindex $x_bar 1] [lindex $top_low 0]
    set y_label [/ [+ [lindex $swp_high 1] [lindex $top_low 0]] 2.0]
    net_label ptop m3 [- $x_quad 0.3] [- $y_label 0.3] [+ $x_quad 0.3] [+ $y_label 0.3]

    # --------------------------------------------------------------------------
    # CMFB amplifier
    # --------------------------------------------------------------------------
    # The input pair and the load above it are each one ABBA row between
    # dummies, centred on one line. In the pair the sources share the otail
    # band in the lower half, and the upper half holds the omirror band over
    # the whole row with the vcmfb band above it over the reference drains.

    set x_ota  [+ $top_right 3.0]
    set pair   [islands pair $pair_labels $x_ota $level(ota) $pair_kinds $strip_small bottom $level(ptie_ota)]
    set pair_devices [dict get $pair devices]
    set x_amp  [centre $pair_devices]
    set y_load [- $level(top_high) $w_load]
    set x_load [- $x_amp [/ [row_span $load_labels $load_kinds] 2.0]]
    set load   [islands load $load_labels $x_load $y_load $load_kinds $strip_small top $level(ntie_top)]
    set load_devices [dict get $load devices]
    set pair_top [top [lindex $pair_devices 0]]
    require {$pair_top + 0.62 <= $y_load - 0.92} "the CMFB pair reaches the n-well of its loads"
    window ota [- [min [dict get $pair x1] [dict get $load x1]] 1.0] [- $level(ptie_ota) 0.5] \
        [+ [max [dict get $pair x2] [dict get $load x2]] 1.0] [+ $level(ntie_top) 0.5]

    set vcmfb_columns [net_columns $pair_devices vcmfb]
    set pair_low   [list [+ $level(ota) 0.2] [+ $level(ota) [/ $w_pair 2.0] -0.3]]
    set upper        [list [+ $level(ota) [/ $w_pair 2.0] 0.3] [- $pair_top 0.2]]
    set pair_split   [/ [+ {*}$upper] 2.0]
    set omirror_band [list [lindex $upper 0] [- $pair_split 0.15]]
    set vcmfb_band   [list [+ $pair_split 0.15] [lindex $upper 1]]
    set x_pair  [list [- [col [lindex $pair_devices 0] 0] 0.3] [+ $x_otail 0.25]]
    set x_vcmfb [list [- [lindex $vcmfb_columns 0] 0.3] [+ [lindex $vcmfb_columns end] 0.3]]
    foreach device $pair_devices {
        strap $device otail {*}$pair_low {*}$x_pair
        strap $device omirror {*}$omirror_band [lindex $x_pair 0] [+ [last [lindex $pair_devices end]] 0.3]
        strap $device vcmfb {*}$vcmfb_band {*}$x_vcmfb
    }
    rect m3 [- $x_otail 0.25] [- $level(otail_route) 0.3] [+ $x_otail 0.25] [lindex $pair_low 1]

    # Load sources to the n-well tie row
    foreach device $load_devices {
        foreach j [columns $device vdd] {
            tie_column $device $j $level(ntie_top)
        }
    }

    # omirror: the diode load's drains down to the load's gate rail, which
    # Metal3 joins to the omirror band at the outer sense drain
    set y_rail  [gate_y [lindex $load_devices 0] bottom]
    set x_mirror [lindex [net_columns $pair_devices omirror] 0]
    lassign [gate_span [lindex $load_devices end]] g1 g2
    foreach x [net_columns $load_devices omirror] {
        rect m2 [- $x 0.1] [- $y_rail 0.145] [+ $x 0.1] [+ $y_load 0.15]
    }
    set x_rail [max $g2 [+ [lindex [net_columns $load_devices omirror] end] 0.1]]
    rect m2 [- $x_mirror 0.2] [- $y_rail 0.145] $x_rail [+ $y_rail 0.145]
    rect m3 [- $x_mirror 0.2] [lindex $omirror_band 0] [+ $x_mirror 0.2] [+ $y_rail 0.2]
    rect via2 [- $x_mirror 0.1] [- $y_rail 0.1] [+ $x_mirror 0.1] [+ $y_rail 0.1]

    # vcmfb: the output load's drains down on Metal3 to the vcmfb band. Each
    # strip runs on above its finger, so that a narrow one keeps the least
    # Metal2 area (M2.d).
    foreach x [net_columns $load_devices vcmfb] {
        rect m2 [- $x 0.15] [+ $y_load $strip_end] [+ $x 0.15] [+ $level(top_high) 0.3]
        rect m3 [- $x 0.15] [lindex $vcmfb_band 0] [+ $x 0.15] [- $level(top_high) 0.15]
        rect via2 [- $x 0.1] [+ $y_load 0.2] [+ $x 0.1] [- $level(top_high) 0.2]
        require {$x - 0.15 >= [lindex $x_vcmfb 0] && $x + 0.15 <= [lindex $x_vcmfb 1]} \
            "the output load's drain misses the vcmfb band of the CMFB pair"
    }

    # --------------------------------------------------------------------------
    # Sense resistors
    # --------------------------------------------------------------------------
    # The generator's vias 1 puts Via1 and Metal2 on both heads; a Metal2 to
    # Metal4 stack lands on each.
    set head        [- [/ $sense_w 2.0] 0.07]
    set x_sensen    [+ $x_vss_edge $sense_gap]
    set x_sensep    [+ $x_sensen $sense_w 2.0]

    box values [um $x_sensen] [um $y_sense] [um $x_sensen] [um $y_sense]
    magic::gencell sg13g2::rhigh rsensen w $sense_w l $sense_l m 1 nx 1 bar 0 guard 0 vias 1
    box values [um $x_sensep] [um $y_sense] [um $x_sensep] [um $y_sense]
    getcell [instance list celldef rsensen]
    identify rsensep
    select clear

    set xc_sensen [+ $x_sensen [/ $sense_w 2.0]]
    set xc_sensep [+ $x_sensep [/ $sense_w 2.0]]
    foreach xc [list $xc_sensen $xc_sensep] {
        stack [- $xc $head] [- $y_sense 0.6] [+ $xc $head] [+ $y_sense 0.375] 2 4
        stack [- $xc $head] [+ $y_sense $sense_reach -0.375] [+ $xc $head] [+ $y_sense $sense_reach 0.6] 2 4
    }

    # --------------------------------------------------------------------------
    # Miller capacitor
    # --------------------------------------------------------------------------
    # Units fill the columns next to the resistors from the bottom. Each joins
    # the one below and the one on its left on Metal5 (bottom plate, ptop) and
    # TopMetal1 (top plate, vcmfb).
    set unit_w     [dict get $::sizes miller w]
    set unit_l     [dict get $::sizes miller l]
    set units      [dict get $::sizes miller units]
    set pitch_x    [+ $unit_w $cap_space]
    set pitch_y    [+ $unit_l $cap_space]
    set x_cap      [+ $x_sensep $sense_w $cap_gap]
    set y_cap      [+ $rail_vss $cap_margin]
    set cap_rows   [expr {max(1, int(floor(($level(vdd_rail) - $cap_margin - $y_cap + $cap_space) / $pitch_y + 1e-9)))}]
    set cap_columns [expr {($units + $cap_rows - 1) / $cap_rows}]
    set x_right    [+ $x_cap [* $cap_columns $pitch_x] [- $cap_space] $cap_margin]
    set cap_top    [+ $y_cap [* [min $units $cap_rows] $pitch_y] [- $cap_space]]

    for {set unit 0} {$unit < $units} {incr unit} {
        set i [expr {$unit / $cap_rows}]
        set k [expr {$unit % $cap_rows}]
        set cx [+ $x_cap [* $i $pitch_x]]
        set cy [+ $y_cap [* $k $pitch_y]]
        box values [um $cx] [um $cy] [um $cx] [um $cy]
        if {$unit == 0} {
            magic::gencell sg13g2::cap_cmim cmiller0 w $unit_w l $unit_l nx 1 ny 1 guard 0
        } else {
            getcell [instance list celldef cmiller0]
            identify cmiller$unit
        }
        select clear

        set mx [+ $cx [/ $unit_w 2.0] 0.6]
        set my [+ $cy [/ $unit_l 2.0] 0.6]
        if {$k > 0} {
            rect m5 [- $mx 2.0] [- $cy 0.6] [+ $mx 2.0] [+ $cy 0.1]
            rect m6 [- $mx 1.8] [- $cy 1.6] [+ $mx 1.8] [+ $cy 1.6]
        }
        if {$i > 0} {
            rect m5 [- $cx 0.7] [- $my 2.0] [+ $cx 0.1] [+ $my 2.0]
            rect m6 [- $cx 1.6] [- $my 1.8] [+ $cx 1.6] [+ $my 1.8]
        }
    }

    # --------------------------------------------------------------------------
    # Rails and ties
    # --------------------------------------------------------------------------
    rect m3 0 0 $x_right $rail_vss
    rect m3 0 $level(vdd_rail) $x_right $level(height)
    # The vss spine on Metal2 crosses the bottom row, so the row's stacks keep
    # clear of it or cover it whole, as they do a leg.
    tie_row p [+ $x_spine 0.5] [- $x_right 0.5] $level(ptie_bottom)
    leg $level(ptie_bottom) $x_vss $x_vss_edge
    tie_stacks $level(ptie_bottom) [+ $x_spine 1.0] [- $x_right 1.0]

    tie_row p [lindex $x_halves 0] [- $x_vss_edge 1.2] $level(ptie_tail)
    tie_row p [+ $x_predriver 0.5] [- $x_vss_edge 1.2] $level(ptie_n)
    tie_row p [- $x_ota 0.5] [- $x_vss_edge 1.2] $level(ptie_ota)
    foreach yc [list $level(ptie_tail) $level(ptie_n)] {
        rect m1 $x_spine [- $yc 0.13] $x_vss_edge [+ $yc 0.13]
    }
    rect m1 [- $x_ota 0.5] [- $level(ptie_ota) 0.13] $x_vss_edge [+ $level(ptie_ota) 0.13]

    # vss spines, Metal1 on the left and Metal2 on the right
    rect m1 $x_spine [- $level(ptie_bottom) 0.13] [+ $x_spine 1.0] [+ $level(ptie_n) 0.13]
    rect m2 $x_vss [- $level(ptie_bottom) 0.3] $x_vss_edge [+ $level(ptie_ota) 0.3]
    foreach yc [list $level(ptie_bottom) $level(ptie_tail) $level(ptie_n) $level(ptie_ota)] {
        rect m1 $x_vss [- $yc 0.3] $x_vss_edge [+ $yc 0.3]
        rect via1 [+ $x_vss 0.06] [- $yc 0.24] [- $x_vss_edge 0.06] [+ $yc 0.24]
    }

    # n-wells of the predrivers, tied to vdd on one Metal1 row that runs on past
    # the switch well to the right predriver. The kit deck traces the switch
    # well to vdd through the transistor channels and so never applies NW.b1
    # here. The spacing is required below instead.
    set x_wells [list [- $x_predriver 0.2] [- [dict get $np2 end] 0.35] \
                     [+ $x_predriver_right 0.35] [- [dict get $pn1 end] 0.35]]
    require {[lindex $x_switch_well 0] - [lindex $x_wells 1] >= $well_space} \
        "the switch well is too close to the left predriver"
    require {[lindex $x_wells 2] - [lindex $x_switch_well 1] >= $well_space} \
        "the switch well is too close to the right predriver"
    foreach {x1 x2} $x_wells {
        rect nwell $x1 [- $level(pband) 0.92] $x2 [+ $level(ntie_p) 0.92]
        tie_row n [+ $x1 0.75] [- $x2 0.75] $level(ntie_p)
    }
    rect m1 $x_spine [- $level(ntie_p) 0.13] [- [lindex $x_wells 3] 0.82] [+ $level(ntie_p) 0.13]

    # n-well of the top array and the amplifier loads, tied under the vdd rail
    set x_well [list [- $x_top_row 0.92] [+ $top_right 0.92] [+ [dict get $load x2] 0.92]]
    set y_well [+ $level(ntie_top) 1.0]
    rect nwell [lindex $x_well 0] [- $level(top) 0.92] [lindex $x_well 1] $y_well
    rect nwell [lindex $x_well 0] [- $y_load 0.92] [lindex $x_well 2] $y_well
    tie_row n [+ [lindex $x_well 0] 0.75] [+ [dict get $load x2] 0.2] $level(ntie_top)
    rect m1 $x_spine [- $level(ntie_top) 0.13] [+ [lindex $x_well 0] 1.0] [+ $level(ntie_top) 0.13]
    tie_stacks $level(ntie_top) [+ [lindex $x_well 0] 1.5] [- [dict get $load x1] 0.5]

    # vdd spine on the left, from the p band ties up to the top ties
    rect m1 $x_spine [- $level(ntie_p) 0.13] [+ $x_spine 1.0] [+ $level(ntie_top) 0.13]

    # --------------------------------------------------------------------------
    # Routes
    # --------------------------------------------------------------------------
    # outp and outn leave their plates on Metal4 through Via3 arrays and run left
    # to their pins at full width. Past the plates only the sense current flows,
    # to the resistors.
    foreach plate [list $outp_plate $outn_plate] y1 [list $level(outp) $level(outn)] \
            xc [list $xc_sensep $xc_sensen] {
        set y2 [+ $y1 $pin_height]
        lassign $plate x1 x2
        rect m4 0 $y1 $x2 $y2
        loop_vias via3 [+ $x1 0.6] [+ $y1 0.3] [- $x2 0.6] [- $y2 0.3]
        rect m4 $x2 [+ $y1 1.5] [+ $xc 0.5] [+ $y1 2.5]
        rect m4 [- $xc 0.5] [+ $y1 1.5] [+ $xc 0.5] $y_sense
    }

    # Predriver inputs
    drop $pp1 $level(inn)
    drop $np1 $level(inn)
    rect m4 0 [- $level(inn) 0.25] [+ [dict get $np1 gate] 0.3] [+ $level(inn) 0.25]
    drop $nn1 $level(inp)
    drop $pn1 $level(inp)
    rect m4 0 [- $level(inp) 0.25] [+ [dict get $pn1 gate] 0.3] [+ $level(inp) 0.25]

    # vcms: resistor tops to the sense input
    set y_vcms [+ $y_sense $sense_reach 0.3]
    set x_vcms [/ [+ $xc_sensen $xc_sensep] 2.0]
    set sense_devices [labelled $pair_devices insense]
    set y_gate [gate_y [lindex $sense_devices 0] bottom]
    set x_gate [- [dict get $pair x1] 0.8]
    lassign [gate_span [lindex $sense_devices end]] g1 g2
    rect m4 [- $xc_sensen 0.3] [- $y_vcms 0.3] [+ $xc_sensep 0.3] [+ $y_vcms 0.3]
    rect m4 [- $x_vcms 0.3] $y_vcms [+ $x_vcms 0.3] [+ $y_gate 0.3]
    rect m4 [- $x_gate 0.3] [- $y_gate 0.3] [+ $x_vcms 0.3] [+ $y_gate 0.3]
    gate_bar [lindex $sense_devices 0] bottom [- $x_gate 0.3] $g2
    stack [- $x_gate 0.3] [- $y_gate 0.3] [+ $x_gate 0.3] [+ $y_gate 0.3] 2 4
    net_label vcms m4 [- $x_vcms 0.3] [- $y_vcms 0.3] [+ $x_vcms 0.3] [+ $y_vcms 0.3]

    # vref to the reference input
    set reference_devices [labelled $pair_devices inref]
    set y_ref [gate_y [lindex $reference_devices 0] top]
    set x_ref [+ [dict get $pair x2] 0.8]
    lassign [gate_span [lindex $reference_devices 0]] g1 g2
    gate_bar [lindex $reference_devices 0] top $g1 [+ $x_ref 0.3]
    stack [- $x_ref 0.3] [- $y_ref 0.3] [+ $x_ref 0.3] [+ $y_ref 0.3] 2 4
    rect m4 0 [- $y_ref 0.25] [+ $x_ref 0.3] [+ $y_ref 0.25]

    # vcmfb: top array gates, amplifier output and the capacitor top plates. The
    # tab meets the first column of units, from above where the units stop below it.
    set y_fb [gate_y $top bottom]
    set x_fb [+ $top_right 1.0]
    set x_tab [- $x_cap 4.4]
    set x_drop [+ $x_cap [/ $unit_w 2.0] 0.6]
    set y_drop [min [- $y_fb 1.0] [- $cap_top 1.6]]
    gate_bar $top bottom [last $top] [+ $x_fb 0.3]
    stack [- $x_fb 0.3] [- $y_fb 0.3] [+ $x_fb 0.3] [+ $y_fb 0.3] 2 4
    rect m4 [- $x_fb 0.3] [- $y_fb 0.4] [+ $x_tab 1.0] [+ $y_fb 0.4]
    set y_mid [/ [+ {*}$vcmfb_band] 2.0]
    rect m4 [- $x_amp 0.4] [- [min $y_fb $y_mid] 0.4] [+ $x_amp 0.4] [+ [max $y_fb $y_mid] 0.4]
    rect via3 [- $x_amp 0.3] [- $y_mid 0.34] [+ $x_amp 0.3] [+ $y_mid 0.34]
    stack [- $x_tab 0.4] [- $y_fb 1.0] [+ $x_tab 1.4] [+ $y_fb 1.0] 4 6
    rect m6 [- $x_tab 0.4] [- $y_fb 1.0] [+ $x_drop 1.8] [+ $y_fb 1.0]
    rect m6 [- $x_drop 1.8] $y_drop [+ $x_drop 1.8] [+ $y_fb 1.0]

    # ptop to the capacitor bottom plates, down the left edge of the first
    # column where the units stop below the route
    set y1 $level(ptop_route)
    set y_plate [min $y1 [- $cap_top 4.0]]
    require {$y1 >= [lindex $swp_high 1]} "the ptop route misses its bar"
    stack [lindex $x_bar 0] $y1 [lindex $x_bar 1] [+ $y1 4.0] 3 5
    rect m5 [lindex $x_bar 1] $y1 [+ $x_cap 2.0] [+ $y1 4.0]
    rect m5 $x_cap $y_plate [+ $x_cap 2.0] [+ $y1 4.0]

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------
    # Signal pins take half the length of the supply and output pins
    set short [/ $pin_length 2.0]
    pin vdd   m3 0 $level(vdd_rail)     $pin_length $level(height)               1 inout  power
    pin vss   m3 0 0                    $pin_length $rail_vss                    2 inout  ground
    pin inp   m4 0 [- $level(inp) 0.25] $short      [+ $level(inp) 0.25]         3 input  signal
    pin inn   m4 0 [- $level(inn) 0.25] $short      [+ $level(inn) 0.25]         4 input  signal
    pin ibias m2 0 [- $y_ibias 0.145]   $short      [+ $y_ibias 0.145]           5 input  analog
    pin vref  m4 0 [- $y_ref 0.25]      $short      [+ $y_ref 0.25]              6 input  analog
    pin outp  m4 0 $level(outp)         $pin_length [+ $level(outp) $pin_height] 7 output analog
    pin outn  m4 0 $level(outn)         $pin_length [+ $level(outn) $pin_height] 8 output analog
}

layout::window block 0 0 $layout::x_right $layout::level(height)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write $gds_path

# Abstract of the block, every metal that is not a pin under OBS. Magic's
# file goes under a first line that names its maker, without the
# NOWIREEXTENSIONATPIN statement that LEF 5.6 made obsolete and that OpenROAD
# warns about.
file mkdir [file dirname $lef_path]
lef write $lef_path -pinonly
set channel [open $lef_path r]
set abstract [regsub -line {^\s*NOWIREEXTENSIONATPIN.*\n} [read $channel] {}]
close $channel
set channel [open $lef_path w]
puts $channel "# Written by Magic from layout/lvds_tx.tcl and [file tail $sizes_path] (make lef), do not edit"
puts -nonewline $channel $abstract
close $channel

# Array windows beside the GDS, for the layout figures
set channel [open [file rootname $gds_path].arrays w]
puts $channel "# Written by layout/lvds_tx.tcl from [file tail $sizes_path], do not edit"
puts $channel "# name x1 y1 x2 y2 (um)"
foreach window $::layout::windows {
    puts $channel [join [string map {um {}} $window]]
}
close $channel
quit -noprompt
