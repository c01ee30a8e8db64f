# ==============================================================================
# sizes.tcl    Reader and grid checks for lvds_tx sizes
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval sizes {

    # --------------------------------------------------------------------------
    # Devices and kit limits
    # --------------------------------------------------------------------------
    variable devices {
        bias_diode tail top switch_p switch_n
        ota_tail ota_pair ota_load sense miller
        pre_first_n pre_first_p pre_pgate_n pre_pgate_p pre_ngate_n pre_ngate_p
    }

    # Minimum sizes are the kit's technology parameters (nmosHV_minW and the
    # like in libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json).
    # The 30 um maximum side of cap_cmim is that of the Magic generator
    # (lmax and wmax in libs.tech/magic/ihp-sg13g2-cap.tcl), which draws it.
    variable grid_nm 5
    variable kit {
        sg13_hv_nmos  {fields {finger_w l fingers}  finger_w 0.30  l 0.45}
        sg13_hv_pmos  {fields {finger_w l fingers}  finger_w 0.30  l 0.40}
        rhigh         {fields {w l}                 w 0.50         l 0.96}
        cap_cmim      {fields {w l units}           w 1.14         l 1.14   max 30.0}
    }

    # --------------------------------------------------------------------------
    # Drawing limits
    # --------------------------------------------------------------------------
    # A drain strip or stack of Metal2 and Metal3 runs 0.15 um inside each end
    # of the diffusion and is at most 0.4 um wide, so a finger under 0.66 um
    # leaves it below the least area of 0.144 um2 (M2.d, M3.d) and cannot be
    # contacted. The engine never gives a narrower finger and the layout
    # refuses one.
    variable finger_least 0.66
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
proc sizes::read {path} {
    set text [files::slurp $path sizes]

    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "sizes: $path is not a dict of device entries"
    }

    set table [dict create]
    foreach {name entry} $body {
        if {[dict exists $table $name]} {
            error "sizes: $path names $name twice"
        }
        dict set table $name [check $name $entry]
    }

    variable devices
    foreach name $devices {
        if {![dict exists $table $name]} {
            error "sizes: $path has no entry for device $name"
        }
    }
    foreach name [dict keys $table] {
        if {$name ni $devices} {
            error "sizes: $path has an entry for unknown device $name"
        }
    }
    return $table
}

# ------------------------------------------------------------------------------
# One entry
# ------------------------------------------------------------------------------
proc sizes::check {name entry} {
    variable kit
    variable grid_nm

    if {![string is list $entry] || [llength $entry] % 2 != 0 || ![dict exists $entry type]} {
        error "sizes: entry $name is not a dict with a type"
    }
    set type [dict get $entry type]
    if {![dict exists $kit $type]} {
        error "sizes: $name has type $type, which is no device of this project"
    }
    set limits [dict get $kit $type]
    set fields [dict get $limits fields]
    foreach key [dict keys $entry] {
        if {$key ne "type" && $key ni $fields} {
            error "sizes: $name has unknown field $key"
        }
    }

    foreach field $fields {
        if {![dict exists $entry $field]} {
            error "sizes: $name has no $field"
        }
        set value [dict get $entry $field]
        if {$field in {fingers units}} {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes: $name $field = $value is not a count of at least 1"
            }
            continue
        }
        if {![string is double -strict $value]} {
            error "sizes: $name $field = $value is not a number"
        }
        set nanometres [expr {$value * 1000.0}]
        if {abs($nanometres - round($nanometres)) > 1e-6 || round($nanometres) % $grid_nm != 0} {
            error "sizes: $name $field = $value um is off the kit's $grid_nm nm grid"
        }
        if {$value < [dict get $limits $field] - 1e-9} {
            error "sizes: $name $field = $value um is below the kit's minimum of [dict get $limits $field] um"
        }
        if {[dict exists $limits max] && $value > [dict get $limits max] + 1e-9} {
            error "sizes: $name $field = $value um is above the kit's maximum of [dict get $limits max] um"
        }
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Finger counts that a common-centroid array can take. The tail mirror is one
# row with the diode fingers at its centre, so diode and tail together must
# be odd. ota_tail is drawn as two equal halves on either side of the mirror,
# and each side of the OTA pair and load as ABBA pairs.
proc sizes::admits {group count {other 0}} {
    switch -- $group {
        mirror  {return [expr {$count >= 1 && ($count + $other) % 2 == 1}]}
        halves  {return [expr {$count >= 2 && $count % 2 == 0}]}
        pairs   {return [expr {$count >= 2 && $count % 2 == 0}]}
        default {error "sizes: no matched group of kind $group"}
    }
}

# The least count at or above count that the group admits
proc sizes::centred {group count {other 0}} {
    while {![admits $group $count $other]} {
        incr count
    }
    return $count
}

# Every rule that the matched arrays put on a sizes table, as messages that
# name the device; an empty list where all hold
proc sizes::arrays {table} {
    set errors {}
    set diode [dict get $table bias_diode]
    set tail  [dict get $table tail]
    foreach field {finger_w l} {
        if {[dict get $diode $field] != [dict get $tail $field]} {
            lappend errors "tail mirror: bias_diode $field [dict get $diode $field] um differs from tail $field\
                [dict get $tail $field] um, and the mirror is one array of equal fingers"
        }
    }
    set diode_fingers [dict get $diode fingers]
    set tail_fingers  [dict get $tail fingers]
    if {![admits mirror $tail_fingers $diode_fingers]} {
        lappend errors "tail mirror: bias_diode $diode_fingers and tail $tail_fingers fingers make an even row of\
            [expr {$diode_fingers + $tail_fingers}], which has no centre for the diode"
    }
    if {[dict get $table ota_tail l] != [dict get $diode l]} {
        lappend errors "ota_tail: l [dict get $table ota_tail l] um differs from the l [dict get $diode l] um of bias_diode, which it mirrors"
    }
    set count [dict get $table ota_tail fingers]
    if {![admits halves $count]} {
        lappend errors "ota_tail: $count fingers do not split into two equal halves about the tail mirror"
    }
    foreach name {ota_pair ota_load} {
        set count [dict get $table $name fingers]
        if {![admits pairs $count]} {
            lappend errors "$name: $count fingers a side do not make ABBA pairs, which need an even count of two or more"
        }
    }
    return $errors
}

# Every rule that the layout generator puts on a sizes table, as messages
# that name the device
proc sizes::drawable {table} {
    variable finger_least
    set errors [arrays $table]
    dict for {name entry} $table {
        if {[dict exists $entry finger_w] && [dict get $entry finger_w] < $finger_least - 1e-9} {
            lappend errors "$name: a finger of [dict get $entry finger_w] um is narrower than the $finger_least um\
                that its strips and vias need, so it cannot be contacted"
        }
    }
    if {[dict get $table ota_tail finger_w] > [dict get $table tail finger_w]} {
        lappend errors "ota_tail: a finger of [dict get $table ota_tail finger_w] um is wider than the tail's\
            [dict get $table tail finger_w] um, so its halves cannot be centred on the mirror's row"
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------
proc sizes::total_w {table name} {
    set entry [dict get $table $name]
    return [expr {[dict get $entry finger_w] * [dict get $entry fingers]}]
}
