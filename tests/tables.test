# ==============================================================================
# tables.test    gm/ID and passive table lookup tests
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set slice [file join $root tests cases tables]
source [file join $root alavex tables.tcl]
source [file join $root alavex sizes.tcl]
source [file join $root tables sweep.tcl]

set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc relative {value reference} {
    return [expr {abs($value / $reference - 1.0)}]
}

proc nmos {args} {
    return [dict merge {device sg13_hv_nmos process tt temp 27 finger_w 1 l 1 vsb 0 vds 1 vgs 0.8} $args]
}

proc pmos {args} {
    return [dict merge {device sg13_hv_pmos process ss temp -40 finger_w 10 l 0.45 vsb 0 vds 1 vgs 1.2} $args]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [expr {[string match $pattern $message] ? "error" : "wrong error: $message"}]
}

# A copy of the nmos slice with its text changed by a regsub
proc edited_slice {name pattern replacement} {
    global slice scratch
    set folder [file join $scratch $name tt_27C]
    file mkdir $folder
    set channel [open [file join $slice tt_27C sg13_hv_nmos_w1.tbl] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder sg13_hv_nmos_w1.tbl] w]
    regsub $pattern $text $replacement text
    puts -nonewline $channel $text
    close $channel
    return [file join $scratch $name]
}

# Operating point of one finger, straight from ngspice
proc operating_point {request} {
    global scratch
    dict with request {
        set sign [expr {$device eq "sg13_hv_nmos" ? 1 : -1}]
        set deck [list "* one finger" \
            ".lib cornerMOShv.lib mos_$process" \
            ".temp $temp" \
            "vg g 0 [expr {$sign * $vgs}]" \
            "vd d 0 [expr {$sign * $vds}]" \
            "vb b 0 [expr {-$sign * $vsb}]" \
            "x1 d g 0 b $device w=${finger_w}u l=${l}u ng=1" \
            .control op "print @n.x1.n$device\[ids\] @n.x1.n$device\[gm\]" .endc .end]
    }
    set folder [file join $scratch op_[dict get $request device]]
    file mkdir $folder
    kit::spiceinit $folder
    set channel [open [file join $folder op.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b op.sp 2>@1} output]
    cd $here
    if {$failed
        || ![regexp {\[ids\] = (\S+)} $output -> ids]
        || ![regexp {\[gm\] = (\S+)} $output -> gm]} {
        error "ngspice gave no operating point: $output"
    }
    set id [expr {abs($ids)}]
    return [dict create id_w [expr {$id / [dict get $request finger_w]}] gm_id [expr {$gm / $id}]]
}

# ------------------------------------------------------------------------------
# Passives against the kit's parameters
# ------------------------------------------------------------------------------
# rhigh of res_typ: 1360 ohm/sq over the drawn width less 0.08 um, and 80 ohm um
# of head at each end. cap_cmim of cap_typ: 1.5 fF/um2 and 0.04 fF/um of edge.
test passive-rhigh {the sense unit against the sheet resistance by hand} -body {
    set hand [expr {1360.0 * 14.0 / (1.0 - 0.08) + 2.0 * 80.0 / 1.0}]
    expr {[relative [tables::rhigh $slice {corner typ temp 27 w 1 l 14}] $hand] < 0.02}
} -result 1

test passive-cmim {the Miller unit against area and perimeter by hand} -body {
    set hand [expr {(1.5 * 25.6 * 25.6 + 0.04 * 4.0 * 25.6) * 1e-15}]
    expr {[relative [tables::cmim $slice {corner typ temp 27 w 25.6 l 25.6}] $hand] < 0.02}
} -result 1

test passive-corners {wcs has more capacitance per area than bcs} -body {
    expr {[dict get [tables::passive $slice wcs 27] cmim_area_ff_um2]
        / [dict get [tables::passive $slice bcs 27] cmim_area_ff_um2] > 1.0}
} -result 1

test passive-missing {a passive corner without a table fails} -body {
    fails {tables::rhigh $slice {corner typ temp 125 w 1 l 14}} "*no passive table*"
} -result error

test passive-range {an rhigh width past the characterised ones fails} -body {
    fails {tables::rhigh $slice {corner typ temp 27 w 4.5 l 14}} "*rhigh width 4.5 lies outside*"
} -result error

# ------------------------------------------------------------------------------
# Lookup against direct operating points off the grid
# ------------------------------------------------------------------------------
foreach {name request} [list \
    nmos [nmos l 1 vsb 0.3 vds 0.87 vgs 0.83] \
    pmos [pmos l 0.45 vsb 0.2 vds 1.23 vgs 1.37]] {
    test lookup-$name "the $name lookup against ngspice within 2%" -body {
        set table  [tables::mos $slice $request]
        set direct [operating_point $request]
        list [expr {[relative [dict get $table id_w] [dict get $direct id_w]] < 0.02}] \
            [expr {[relative [dict get $table gm_id] [dict get $direct gm_id]] < 0.02}]
    } -result {1 1}
}

test lookup-inverse {a gm/ID request returns the vgs that gave it} -body {
    set forward [tables::mos $slice [nmos vgs 0.83 vsb 0.3 vds 0.87]]
    set request [dict remove [nmos vsb 0.3 vds 0.87 gm_id [dict get $forward gm_id]] vgs]
    expr {abs([dict get [tables::mos $slice $request] vgs] - 0.83) < 1e-3}
} -result 1

test lookup-inverse-current {an ID/W request returns the vgs that gave it} -body {
    set forward [tables::mos $slice [pmos vgs 1.37 vsb 0.2 vds 1.23]]
    set request [dict remove [pmos vsb 0.2 vds 1.23 id_w [dict get $forward id_w]] vgs]
    expr {abs([dict get [tables::mos $slice $request] vgs] - 1.37) < 1e-3}
} -result 1

test request-two-targets {a request with both vgs and id_w fails} -body {
    fails {tables::mos $slice [nmos id_w 1e-6]} "*needs one of vgs, gm_id and id_w*"
} -result error

# The hand limit uses n from the slope of ID/W alone, so a gm/ID column off by
# a factor (of two, or of ln 10) misses it by far more than 5%.
test weak-inversion {gm/ID against 1/(n kT/q) with n from the slope of ID/W} -body {
    set thermal [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set low  [dict get [tables::mos $slice [nmos vgs 0.3]] id_w]
    set high [dict get [tables::mos $slice [nmos vgs 0.4]] id_w]
    set slope [expr {log($high / $low) / 0.1}]
    set n [expr {1.0 / ($slope * $thermal)}]
    set gm_id [dict get [tables::mos $slice [nmos vgs 0.35]] gm_id]
    list [expr {$n > 1.0 && $n < 2.0}] [expr {[relative $gm_id [expr {1.0 / ($n * $thermal)}]] < 0.05}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Requests outside the tables
# ------------------------------------------------------------------------------
foreach {axis low high} {l 0.85 1.5  vsb 0 1  vds 0.5 1.5  vgs 0 1.2} {
    test axis-$axis-below "$axis just below its axis fails" -body {
        fails {tables::mos $slice [nmos $axis [expr {$low - 0.001}]]} "*$axis * lies outside the axis*"
    } -result error
    test axis-$axis-above "$axis just above its axis fails" -body {
        fails {tables::mos $slice [nmos $axis [expr {$high + 0.001}]]} "*$axis * lies outside the axis*"
    } -result error
}

test axis-ends {both ends of every axis are inside} -body {
    foreach {axis value} {l 0.85 l 1.5 vsb 0 vsb 1 vds 0.5 vds 1.5 vgs 0 vgs 1.2} {
        tables::mos $slice [nmos $axis $value]
    }
    return inside
} -result inside

test unknown-width {a finger width without a table fails} -body {
    fails {tables::mos $slice [nmos finger_w 3]} "*finger width 3 of sg13_hv_nmos is not characterised*"
} -result error

test unknown-corner {a process and temperature without tables fails} -body {
    fails {tables::mos $slice [nmos process ff]} "*no table of process ff at 27 C*"
} -result error

test unreached-gm-id {a gm/ID above weak inversion fails} -body {
    fails {tables::mos $slice [dict remove [nmos gm_id 80] vgs]} "*gm_id 80 is not reached*"
} -result error

test request-incomplete {a request without vds fails} -body {
    fails {tables::mos $slice [dict remove [nmos] vds]} "*the request has no vds*"
} -result error

test garbled-value {a table with a word among its numbers fails} -body {
    set directory [edited_slice garbled_value {\ndata\n\S+} "\ndata\nabc"]
    fails {tables::mos $directory [nmos]} "*line * holds abc where a number belongs*"
} -result error

test garbled-count {a table with a row missing fails} -body {
    set directory [edited_slice garbled_count {\ndata\n[^\n]*\n} "\ndata\n"]
    fails {tables::mos $directory [nmos]} "*rows where its axes need*"
} -result error

test garbled-header {a table without its generator line fails} -body {
    set directory [edited_slice garbled_header {^# Generated by} "# Written by"]
    fails {tables::mos $directory [nmos]} "*does not start with the generator line*"
} -result error

test missing-tables {a folder without tables fails} -body {
    fails {tables::mos [file join $scratch nothing] [nmos]} "*no table of process tt at 27 C*"
} -result error

# ------------------------------------------------------------------------------
# Grid of the sweep
# ------------------------------------------------------------------------------
test grid-widths {every finger width of the sizes file is swept} -body {
    set sizes [sizes::read [file join $root design lvds_tx.sizes.tcl]]
    set widths [dict get $sweep::defaults widths]
    set missing {}
    dict for {name entry} $sizes {
        if {[dict exists $entry finger_w] && [lsearch -exact -real $widths [dict get $entry finger_w]] < 0} {
            lappend missing $name
        }
    }
    return $missing
} -result {}

test grid-lengths {every length of the sizes file is a grid length} -body {
    set sizes [sizes::read [file join $root design lvds_tx.sizes.tcl]]
    set lengths [dict get $sweep::defaults lengths]
    set missing {}
    dict for {name entry} $sizes {
        if {[dict get $entry type] in {sg13_hv_nmos sg13_hv_pmos} && [lsearch -exact -real $lengths [dict get $entry l]] < 0} {
            lappend missing $name
        }
    }
    return $missing
} -result {}

test sweep-option {an unknown sweep option fails} -body {
    fails {sweep::options {--corner tt}} "*unknown option --corner*"
} -result error

test sweep-process {a process outside the hv corners fails} -body {
    fails {sweep::options {--processes typ}} "*process typ is not one of*"
} -result error

test sweep-axis {an axis that does not rise fails} -body {
    fails {sweep::options {--vds 1,0.5}} "*vds must rise*"
} -result error

test sweep-vgs {the vgs axis joins its segments without a repeat} -body {
    sweep::vgs_axis [sweep::options {--vgs 0,0.2,0.1,0.6,0.2}]
} -result {0 0.1 0.2 0.4 0.6}

cleanupTests
