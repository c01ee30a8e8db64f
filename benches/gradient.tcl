# ==============================================================================
# gradient.tcl    Tail mirror error under a threshold gradient
# ==============================================================================

set gradient_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gradient_root alavex files.tcl]
source [file join $gradient_root alavex kit.tcl]
source [file join $gradient_root alavex parameters.tcl]

namespace eval gradient {
    variable parameters [file join $gradient_root design lvds_tx.bench.sp]
    variable slope      1e-5    ;# V/um, 1 mV per 100 um
    variable nbot_v     0.8     ;# tail drains, near the low pin less the switch drop at tt
    variable otail_v    0.47    ;# CMFB tail drains, the otail node at tt
    variable roles      {diode tail ota_tail}
}

# ------------------------------------------------------------------------------
# Positions
# ------------------------------------------------------------------------------
# The fingers of the mirror and the CMFB tail from a position list of the
# centroid check, as {role x y w l}
proc gradient::fingers {path} {
    variable roles
    set list {}
    foreach line [split [files::slurp $path gradient] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 1]]} {
            error "gradient: $path: not a position: $line"
        }
        if {[lindex $line 0] in $roles} {
            lappend list $line
        }
    }
    foreach role $roles {
        if {[lsearch -index 0 $list $role] < 0} {
            error "gradient: $path holds no finger of $role"
        }
    }
    return $list
}

proc gradient::centroid {fingers role axis} {
    set sum 0.0
    set count 0
    foreach finger $fingers {
        if {[lindex $finger 0] eq $role} {
            set sum [expr {$sum + [lindex $finger [expr {$axis eq "x" ? 1 : 2}]]}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# The reference current of the bench parameters, in A
proc gradient::ibias {} {
    variable parameters
    return [expr {[dict get [parameters::read $parameters] ibias_ua] * 1e-6}]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# One instance a finger, its gate moved down from the common gate by the
# threshold shift at its place, which for an NMOS is the same as raising its
# threshold. The shift is taken from the diode's centroid, so the diode's
# fingers shift by as much up as down.
proc gradient::deck {fingers} {
    variable parameters
    variable nbot_v
    variable otail_v
    set x0 [centroid $fingers diode x]
    set y0 [centroid $fingers diode y]
    set models [kit::models]
    set lines [list "* gradient  tail mirror and CMFB tail, one instance a finger" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".temp 27" \
        ".include $parameters" \
        ".param gx=0 gy=0" \
        "iref    0      gate   {ibias_ua*1e-6}" \
        "vnbot   nbot   0      [format %g $nbot_v]" \
        "votail  otail  0      [format %g $otail_v]"]
    set k 0
    foreach finger $fingers {
        lassign $finger role x y w l
        set drain [dict get {diode gate tail nbot ota_tail otail} $role]
        lappend lines \
            [format "vshift%d gate g%d {gx*(%.3f)+gy*(%.3f)}" $k $k [expr {$x - $x0}] [expr {$y - $y0}]] \
            [format "x%s%d %s g%d 0 0 sg13_hv_nmos w=%gu l=%gu ng=1" $role $k $drain $k $w $l]
        incr k
    }
    variable slope
    set currents [list "op" "let tail = -i(vnbot)" "let otail = -i(votail)" "print tail otail"]
    lappend lines ".control" {*}$currents \
        "alterparam gx=$slope" "reset" {*}$currents \
        "alterparam gx=0" "alterparam gy=$slope" "reset" {*}$currents \
        ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# The tail and CMFB tail errors in percent against the gradient-free run, for
# the gradient in x and then in y
proc gradient::run {positions folder} {
    file mkdir $folder
    files::spit [file join $folder gradient.sp] [deck [fingers $positions]]
    kit::spiceinit $folder
    set failure [kit::ngspice $folder gradient.sp gradient.log]
    if {$failure ne ""} {
        error "gradient: ngspice failed ($failure), see [file join $folder gradient.log]"
    }
    set currents {tail {} otail {}}
    foreach line [split [files::slurp [file join $folder gradient.log] gradient] \n] {
        if {[regexp {^(tail|otail) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "gradient: [file join $folder gradient.log]: $name = $value is no current"
            }
            dict lappend currents $name $value
        }
    }
    foreach name {tail otail} {
        if {[llength [dict get $currents $name]] != 3} {
            error "gradient: [file join $folder gradient.log] holds [llength [dict get $currents $name]] of the 3 runs of $name"
        }
    }
    set errors {}
    foreach axis {x y} index {1 2} {
        foreach name {tail otail} role {tail ota_tail} {
            lassign [dict get $currents $name] free
            set value [lindex [dict get $currents $name] $index]
            dict set errors $axis $role [expr {100.0 * ($value / $free - 1.0)}]
        }
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] % 2 != 0 || [llength $::argv] == 0} {
        puts stderr "usage: tclsh benches/gradient.tcl NAME POSITIONS \[NAME POSITIONS ...\]"
        exit 2
    }
    if {[catch {
        foreach {name positions} $::argv {
            set errors [gradient::run $positions [file join $gradient_root build gradient $name]]
            foreach axis {x y} {
                puts [format "gradient  %-16s %s  tail %+.5f %%  ota_tail %+.5f %%" $name $axis \
                    [dict get $errors $axis tail] [dict get $errors $axis ota_tail]]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
