# ==============================================================================
# symbol_bench.tcl    xschem testbench of the lvds_tx symbol against dc.sp
# ==============================================================================

set symbol_bench_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $symbol_bench_root alavex files.tcl]
source [file join $symbol_bench_root alavex kit.tcl]
source [file join $symbol_bench_root views symbol.tcl]

namespace eval symbol_bench {
    variable root      $symbol_bench_root
    variable schematic views/lvds_tx_tb.sch
    variable symbol    views/lvds_tx.sym
    variable netlist   design/lvds_tx.spice
    variable bench     benches/dc.sp
    variable instance  xdut
    variable nets      {vss GND}   ;# the testbench's net on each pin not named after it
    variable vod_mv    0.1         ;# largest Vod difference from the dc bench
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The schematic and symbol are copied beside a link to design/, so that a
# patch can change the copy and the testbench still finds the netlist. xschem
# looks for the symbol in the folder that it runs in, and its HOME is the
# run folder, because it can exit 1 where HOME has no .xschem.
proc symbol_bench::netlist {folder {patch {}}} {
    variable root
    variable schematic
    variable symbol
    file delete -force $folder
    file mkdir [file join $folder views] [file join $folder home .xschem]
    foreach path [list $schematic $symbol] {
        file copy [file join $root $path] [file join $folder views]
    }
    file link -symbolic [file join $folder design] [file join $root design]
    if {$patch ne {}} {
        if {[catch {exec patch -p1 -s -d $folder -i [file normalize $patch]} message]} {
            error "symbol_bench: $patch does not apply: $message"
        }
    }
    set rc [file join [kit::pdk_root] $kit::name libs.tech xschem xschemrc]
    set here [pwd]
    cd [file join $folder views]
    set failed [catch {exec env HOME=[file join $folder home] xschem -n -s -q -x --rcfile $rc \
                           --tcl {set undo_type memory} -o $folder --netlist_filename lvds_tx_tb.spice \
                           [file tail $schematic] >& [file join $folder xschem.out]} message]
    cd $here
    set path [file join $folder lvds_tx_tb.spice]
    if {$failed || ![file isfile $path]} {
        error "symbol_bench: xschem wrote no netlist of $schematic, see [file join $folder xschem.out]"
    }
    return $path
}

# ngspice at tt in the deck's own run folder, with the kit's .spiceinit
proc symbol_bench::simulate {folder deck} {
    file mkdir $folder
    kit::spiceinit $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    set message [kit::ngspice $folder [file normalize $deck] $log]
    set output [files::slurp $log symbol_bench]
    if {$message ne {} || [regexp -line {^\s*(Error|error:)} $output]} {
        error "symbol_bench: ngspice failed on $deck, see $log"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Vod in each data state, printed once per state as "vod_mv = number"
proc symbol_bench::vods {output source} {
    set values {}
    foreach {line value} [regexp -all -inline -line {^vod_mv = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "symbol_bench: garbled Vod in $source: $line"
        }
        lappend values $value
    }
    if {[llength $values] != 2} {
        error "symbol_bench: $source prints Vod [llength $values] times, not once in each data state"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
# The instance line of the symbol must carry the subcircuit's ports in their
# order, each on the testbench net of its own name
proc symbol_bench::instance_faults {text ports} {
    variable instance
    variable nets
    set expected [lmap port $ports {expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}}]
    set lines [regexp -all -inline -line "^$instance\\s.*\$" $text]
    if {[llength $lines] != 1} {
        return [list "the netlist holds [llength $lines] instance lines of $instance, not one"]
    }
    set words [lindex $lines 0]
    set found {}
    if {[lindex $words end] ne "lvds_tx"} {
        lappend found "$instance instantiates [lindex $words end], not lvds_tx"
    }
    set connected [lrange $words 1 end-1]
    if {$connected ne $expected} {
        lappend found "$instance connects [join $connected], not [join $expected]"
    }
    if {[regexp -line -nocase {^\s*\.subckt\s+lvds_tx\y} $text]} {
        lappend found "the netlist defines its own .subckt lvds_tx"
    }
    return $found
}

proc symbol_bench::vod_faults {schematic_vods bench_vods} {
    variable vod_mv
    set found {}
    foreach state {1 0} from_schematic $schematic_vods from_bench $bench_vods {
        if {abs($from_schematic - $from_bench) > $vod_mv} {
            lappend found [format "Vod with inp at %d is %.3f mV from the symbol's testbench and %.3f mV from\
                                   the dc bench" $state $from_schematic $from_bench]
        }
    }
    return $found
}

proc symbol_bench::check {folder {patch {}}} {
    variable root
    variable netlist
    variable bench
    set ports [symbol::ports [file join $root $netlist] lvds_tx]
    set deck  [netlist [file join $folder schematic] $patch]
    set found [instance_faults [files::slurp $deck symbol_bench] $ports]
    set from_schematic [vods [simulate [file join $folder schematic] $deck] $deck]
    set from_bench     [vods [simulate [file join $folder dc] [file join $root $bench]] $bench]
    lappend found {*}[vod_faults $from_schematic $from_bench]
    foreach line $found {
        puts "symbol_bench  $line"
    }
    puts [format "summary  Vod %.3f and %.3f mV from the symbol's testbench, %.3f and %.3f mV from the dc bench" \
              {*}$from_schematic {*}$from_bench]
    return [expr {[llength $found] == 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: symbol_bench.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {symbol_bench::check [file normalize [lindex $argv 0]]} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {!$passed}]
}
