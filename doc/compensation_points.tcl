# ==============================================================================
# compensation_points.tcl    Switch operating points of doc/compensation.rst
# ==============================================================================
# Run from the project's root: tclsh doc/compensation_points.tcl. The first
# cut's netlist is taken from commit 3a40841.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

set scratch  [file join $root build compensation_points]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
set netlists [dict create \
    first_cut [exec git -C $root show 3a40841:design/lvds_tx.spice] \
    this_tree [files::slurp [file join $root design lvds_tx.spice] compensation]]

# ------------------------------------------------------------------------------
# ss, 3.6 V, -40 C, wcs passives, line 1
# ------------------------------------------------------------------------------
set header [loop::header [file join $scratch header.spice] \
                [dict create mos ss res wcs cap wcs temp -40 vdd 3.6 line 1]]

puts [format "%-10s %8s %8s %12s %12s" netlist ptop_v outp_v gm_sw_p_ms gds_sw_p_ms]
dict for {name text} $netlists {
    set folder [file join $scratch $name]
    file mkdir $folder
    set point [loop::operating_point [loop::simulate $header [file join $root design lvds_tx.sizes.tcl] \
                                          $text $folder loop_vref.sp]]
    puts [format "%-10s %8.3f %8.3f %12.2f %12.2f" $name \
              [dict get $point op_ptop_v] [dict get $point op_outp_v] \
              [expr {1e3 * [dict get $point op_gm_switch_p]}] [expr {1e3 * [dict get $point op_gds_switch_p]}]]
}
