# ==============================================================================
# netlist.test    Sizes reader and netlist writer tests
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root alavex netlist.tcl]

set scratch [file join $root build tests netlist]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The first-cut case with the entry of one device changed by a command, which
# takes the entry and returns the new line, or nothing to drop it
proc edited {name device command args} {
    global cases scratch
    set lines {}
    foreach line [split [files::slurp [file join $cases sizes_first_cut.tcl]] \n] {
        if {[lindex [split [string trim $line]] 0] eq $device} {
            set line [$command $device [lindex $line 1] {*}$args]
            if {$line eq ""} {
                continue
            }
        }
        lappend lines $line
    }
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc set_field {device entry field value} {
    return [list $device [dict set entry $field $value]]
}

proc drop_field {device entry field} {
    return [list $device [dict remove $entry $field]]
}

proc drop_entry {device entry} {
    return ""
}

proc variant {device field value} {
    return [edited "$device-$field-$value" $device set_field $field $value]
}

proc reads {path} {
    return [expr {[catch {sizes::read $path} message] ? $message : "ok"}]
}

# ------------------------------------------------------------------------------
# Whole files
# ------------------------------------------------------------------------------
test committed-sizes {the committed sizes file reads} -body {
    reads [file join $root design lvds_tx.sizes.tcl]
} -result ok

test golden {the first-cut case gives the expected netlist} -body {
    set written [file join $scratch lvds_tx.spice]
    netlist::write [file join $cases sizes_first_cut.tcl] $written
    expr {[files::slurp $written] eq [files::slurp [file join $cases lvds_tx_first_cut.spice]]}
} -result 1

test no-file {a missing sizes file fails} -body {
    reads [file join $cases no_such_sizes.tcl]
} -match glob -result "sizes: cannot read *"

test garbled {a sizes file cut off inside an entry fails} -body {
    reads [file join $cases sizes_garbled.tcl]
} -match glob -result "sizes: * is not a dict of device entries"

test missing-tail {a missing tail entry fails and names the device} -body {
    reads [edited no-tail tail drop_entry]
} -match glob -result "sizes: * has no entry for device tail"

test missing-pair {a missing OTA pair entry fails and names the device} -body {
    reads [edited no-ota-pair ota_pair drop_entry]
} -match glob -result "sizes: * has no entry for device ota_pair"

test missing-width {an entry without its finger width fails and names the device} -body {
    reads [edited no-width tail drop_field finger_w]
} -result "sizes: tail has no finger_w"

test writer-fails {the writer writes nothing from a garbled file} -body {
    set written [file join $scratch garbled.spice]
    file delete $written
    list [catch {netlist::write [file join $cases sizes_garbled.tcl] $written}] [file exists $written]
} -result {1 0}

# ------------------------------------------------------------------------------
# Kit limits, each just inside and just past
# ------------------------------------------------------------------------------
foreach {name device field inside past pattern} {
    nmos-width    ota_tail   finger_w  0.30   0.295   "*below the kit's minimum of 0.30 um"
    nmos-length   switch_n   l         0.45   0.445   "*below the kit's minimum of 0.45 um"
    pmos-width    ota_load   finger_w  0.30   0.295   "*below the kit's minimum of 0.30 um"
    pmos-length   switch_p   l         0.40   0.395   "*below the kit's minimum of 0.40 um"
    rhigh-width   sense      w         0.50   0.495   "*below the kit's minimum of 0.50 um"
    rhigh-length  sense      l         0.96   0.955   "*below the kit's minimum of 0.96 um"
    cmim-width    miller     w         1.14   1.135   "*below the kit's minimum of 1.14 um"
    cmim-length   miller     l         1.14   1.135   "*below the kit's minimum of 1.14 um"
    cmim-side     miller     w         30.0   30.005  "*above the kit's maximum of 30.0 um"
    grid-width    tail       finger_w  10.005 10.002  "*off the kit's 5 nm grid"
    grid-length   top        l         0.505  0.5025  "*off the kit's 5 nm grid"
    fingers       tail       fingers   1      0       "*is not a count of at least 1"
    units         miller     units     1      2.5     "*is not a count of at least 1"
} {
    test $name-inside "$device $field at $inside reads" -body {
        reads [variant $device $field $inside]
    } -result ok
    test $name-past "$device $field at $past fails" -body {
        reads [variant $device $field $past]
    } -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Entries that are not sizes
# ------------------------------------------------------------------------------
test not-number {a width that is no number fails} -body {
    reads [variant tail finger_w 10um]
} -result "sizes: tail finger_w = 10um is not a number"

test unknown-field {an unknown field fails} -body {
    reads [variant tail nf 35]
} -result "sizes: tail has unknown field nf"

test unknown-type {a device type of no kit fails} -body {
    reads [variant tail type nokit_nmos]
} -result "sizes: tail has type nokit_nmos, which is no device of this project"

test unknown-device {an entry for a device that the block lacks fails} -body {
    set path [file join $scratch extra.tcl]
    file copy -force [file join $cases sizes_first_cut.tcl] $path
    set channel [open $path a]
    puts $channel "spare {type sg13_hv_nmos finger_w 1.0 l 1.0 fingers 1}"
    close $channel
    reads $path
} -match glob -result "sizes: * has an entry for unknown device spare"

test twice {a device named twice fails} -body {
    set path [file join $scratch twice.tcl]
    file copy -force [file join $cases sizes_first_cut.tcl] $path
    set channel [open $path a]
    puts $channel "tail {type sg13_hv_nmos finger_w 10.0 l 1.0 fingers 35}"
    close $channel
    reads $path
} -match glob -result "sizes: * names tail twice"

# ------------------------------------------------------------------------------
# Netlist form
# ------------------------------------------------------------------------------
test no-multiplier {no instance carries m=} -body {
    regexp {\sm=} [files::slurp [file join $cases lvds_tx_first_cut.spice]]
} -result 0

test capacitor-units {the Miller capacitor is ten repeated instances} -body {
    llength [regexp -all -inline -line {^XCmiller\d+ vcmfb ptop cap_cmim } [files::slurp [file join $cases lvds_tx_first_cut.spice]]]
} -result 10

test kit-devices {every device line names a kit device} -body {
    set others {}
    foreach line [split [files::slurp [file join $cases lvds_tx_first_cut.spice]] \n] {
        set words [lsearch -all -inline -not [split $line] *=*]
        if {[string match X* $line] && [lindex $words end] ni {sg13_hv_nmos sg13_hv_pmos rhigh cap_cmim}} {
            lappend others $line
        }
    }
    set others
} -result {}

cleanupTests
