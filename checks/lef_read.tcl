# ==============================================================================
# lef_read.tcl    OpenROAD's read of the lvds_tx LEF abstract
# ==============================================================================

set lef_read_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $lef_read_root alavex files.tcl]

namespace eval lef_read {
    variable root   $lef_read_root
    variable script views/lef_place.tcl
}

# ------------------------------------------------------------------------------
# OpenROAD run
# ------------------------------------------------------------------------------
# The run's exit status and its whole output, kept in the run folder
proc lef_read::run {lef folder} {
    variable root
    variable script
    if {![file isfile $lef]} {
        error "lef_read: cannot read $lef"
    }
    file delete -force $folder
    file mkdir $folder
    set ::env(ALAVEX_LEF) [file normalize $lef]
    set status [catch {exec openroad -exit -no_init -no_splash [file join $root $script] \
                           >[file join $folder openroad.out] 2>@1} message]
    unset ::env(ALAVEX_LEF)
    set output [files::slurp [file join $folder openroad.out] lef_read]
    if {$status && ![regexp {child process exited abnormally} $message]} {
        append output \n$message
    }
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
# OpenROAD must end cleanly, print no warning or error and report the
# placement once
proc lef_read::faults {status output} {
    set found {}
    if {$status} {
        lappend found "OpenROAD ended with an error"
    }
    foreach line [split $output \n] {
        if {[regexp {\[(WARNING|ERROR) [A-Z]+-[0-9]+\]|^Error|^\s*(ERROR|WARNING)\y} $line]} {
            lappend found "OpenROAD printed: [string trim $line]"
        }
    }
    set placed [regexp -all -line {^placed u_driver \(lvds_tx, CLASS BLOCK, [0-9]+ pins\) at } $output]
    if {$placed != 1} {
        lappend found "OpenROAD reported the placement of u_driver $placed times, not once"
    }
    return $found
}

proc lef_read::check {lef folder} {
    lassign [run $lef $folder] status output
    set found [faults $status $output]
    foreach line $found {
        puts "lef_read  $line"
    }
    if {[llength $found] == 0} {
        regexp -line {^placed u_driver .*$} $output placed
        puts "summary  $placed"
    }
    return [expr {[llength $found] == 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: lef_read.tcl LEF RUN_FOLDER"
        exit 1
    }
    if {[catch {lef_read::check {*}$argv} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {!$passed}]
}
