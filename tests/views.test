# ==============================================================================
# views.test    LEF abstract read by OpenROAD and the xschem symbol
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests views]
source [file join $root checks lef_read.tcl]
source [file join $root checks symbol_bench.tcl]
file delete -force $scratch
file mkdir $scratch

set committed_lef [file join $root views lvds_tx.lef]
set lef_text      [files::slurp $committed_lef]
set netlist       [file join $root design lvds_tx.spice]
set ports         {vdd vss inp inn ibias vref outp outn}
set line_good     "xdut vdd GND inp inn ibias vref outp outn lvds_tx"
set placed        "placed u_driver (lvds_tx, CLASS BLOCK, 8 pins) at (20.000, 20.000) to (177.920, 106.480)"

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc write {name text} {
    set path [file join $::scratch $name]
    files::spit $path $text
    return $path
}

# The committed LEF with one replacement, which must change it
proc lef_with {name from to} {
    set text [string map [list $from $to] $::lef_text]
    if {$text eq $::lef_text} {
        error "lef_with: $from is not in the committed LEF"
    }
    return [write $name $text]
}

# ------------------------------------------------------------------------------
# OpenROAD read of the abstract
# ------------------------------------------------------------------------------
test lef-read-committed {OpenROAD places the committed abstract with no warning} -body {
    lef_read::check $committed_lef [file join $scratch read_committed]
} -result 1 -output "summary  $placed in a die of 197.920 by 126.480 um\n"

test lef-read-garbled {a LEF cut off inside its pins fails with OpenROAD's error} -body {
    set path [write cut.lef [string range $lef_text 0 [expr {[string length $lef_text] / 2}]]]
    lassign [lef_read::run $path [file join $scratch read_cut]] status output
    set found [lef_read::faults $status $output]
    list $status [expr {[lsearch -regexp $found {OpenROAD printed: \[ERROR ODB-}] >= 0}]
} -result {1 1}

test lef-read-missing {a missing LEF fails before OpenROAD runs} -body {
    outcome {lef_read::run [file join $scratch none.lef] [file join $scratch read_none]}
} -match glob -result {lef_read: cannot read *none.lef}

test lef-read-renamed {a LEF whose macro has another name fails} -body {
    set path [write renamed.lef [string map {lvds_tx lvds_rx} $lef_text]]
    lassign [lef_read::run $path [file join $scratch read_renamed]] status output
    list $status [regexp {has no MACRO lvds_tx} $output]
} -result {1 1}

test lef-faults-clean {a clean run with one placement has no fault} -body {
    lef_read::faults 0 "\[INFO ODB-0227\] LEF file: x.lef, created 1 library cells\n$placed"
} -result {}

test lef-faults-warning {a warning about the macro is a fault} -body {
    lef_read::faults 0 "\[WARNING ODB-0220\] WARNING (LEFPARS-2008): obsolete\n$placed"
} -result {{OpenROAD printed: [WARNING ODB-0220] WARNING (LEFPARS-2008): obsolete}}

test lef-faults-status {a non-zero exit is a fault even with a placement} -body {
    lef_read::faults 1 $placed
} -result {{OpenROAD ended with an error}}

test lef-faults-twice {a placement reported twice is a fault} -body {
    lef_read::faults 0 "$placed\n$placed"
} -result {{OpenROAD reported the placement of u_driver 2 times, not once}}

test lef-faults-none {no placement is a fault} -body {
    lef_read::faults 0 "\[INFO ODB-0227\] LEF file: x.lef"
} -result {{OpenROAD reported the placement of u_driver 0 times, not once}}

test lef-faults-other-class {a macro that is no block is a fault} -body {
    lef_read::faults 0 [string map {BLOCK CORE} $placed]
} -result {{OpenROAD reported the placement of u_driver 0 times, not once}}

# ------------------------------------------------------------------------------
# Symbol generator
# ------------------------------------------------------------------------------
test symbol-current {the committed symbol is what the generator writes} -body {
    expr {[symbol::text $netlist $committed_lef lvds_tx] eq [files::slurp [file join $root views lvds_tx.sym]]}
} -result 1

test symbol-first-line {the symbol's first line names its generator} -body {
    string match "v \{xschem version=* \\* Written by views/symbol.tcl from the .subckt line of lvds_tx.spice*" \
        [lindex [split [symbol::text $netlist $committed_lef lvds_tx] \n] 0]
} -result 1

test symbol-ports {the generator reads the subcircuit's ports in order} -body {
    symbol::ports $netlist lvds_tx
} -result $ports

test symbol-pin-order {pins and the format follow the subcircuit's order} -body {
    set text [symbol::text $netlist $committed_lef lvds_tx]
    list [lmap {whole name} [regexp -all -inline {name=(\w+) dir=\w+} $text] {set name}] \
         [regexp -all -inline {dir=\w+} $text] [regexp -inline -line {^format=.*$} $text]
} -result [list $ports {dir=inout dir=inout dir=in dir=in dir=in dir=in dir=out dir=out} \
                {{format="@name @@vdd @@vss @@inp @@inn @@ibias @@vref @@outp @@outn @symname"}}]

test symbol-sides {supplies sit on top and bottom, inputs left and outputs right} -body {
    set lines [split [symbol::text $netlist $committed_lef lvds_tx] \n]
    lmap port $ports {
        lassign [lindex $lines [lsearch -glob $lines "B 5 *name=$port dir=*"]] - - x y
        expr {$x < -100 ? "left" : $x > 100 ? "right" : $y < 0 ? "top" : "bottom"}
    }
} -result {top bottom left left left left right right}

test symbol-continued {a .subckt line continued with + is read whole} -body {
    set path [write continued.spice ".subckt lvds_tx vdd vss inp inn\n+ ibias vref outp outn\n.ends\n"]
    symbol::ports $path lvds_tx
} -result $ports

test symbol-no-subckt {a netlist without the subcircuit fails} -body {
    outcome {symbol::ports [write none.spice ".subckt other a b\n.ends\n"] lvds_tx}
} -match glob -result {symbol: * defines .subckt lvds_tx 0 times, not once}

test symbol-two-subckts {a netlist with the subcircuit twice fails} -body {
    set text ".subckt lvds_tx a b\n.ends\n.subckt lvds_tx a b\n.ends\n"
    outcome {symbol::ports [write twice.spice $text] lvds_tx}
} -match glob -result {symbol: * defines .subckt lvds_tx 2 times, not once}

test symbol-repeated-port {a port named twice fails} -body {
    outcome {symbol::ports [write repeated.spice ".subckt lvds_tx vdd vss vdd\n.ends\n"] lvds_tx}
} -match glob -result {symbol: port vdd repeated *}

test symbol-garbled-port {a garbled port name fails} -body {
    outcome {symbol::ports [write garbled.spice ".subckt lvds_tx vdd v\$s inp\n.ends\n"] lvds_tx}
} -match glob -result {symbol: garbled port 'v$s' *}

test symbol-missing-netlist {a missing netlist fails} -body {
    outcome {symbol::ports [file join $scratch none_at_all.spice] lvds_tx}
} -match glob -result {symbol: cannot read *}

test symbol-port-without-pin {a port with no PIN in the abstract fails} -body {
    set path [write extra_port.spice ".subckt lvds_tx vdd vss inp inn ibias vref outp outn sub\n.ends\n"]
    outcome {symbol::text $path $committed_lef lvds_tx}
} -match glob -result {symbol: port sub of * has no PIN in *}

test symbol-pin-without-port {a PIN that is no port fails} -body {
    set path [write short_port.spice ".subckt lvds_tx vdd vss inp inn ibias vref outp\n.ends\n"]
    outcome {symbol::text $path $committed_lef lvds_tx}
} -match glob -result {symbol: PIN outn of * is no port of *}

test symbol-pin-no-direction {a PIN without its DIRECTION fails} -body {
    set path [lef_with no_direction.lef "  PIN vref\n    DIRECTION INPUT ;\n" "  PIN vref\n"]
    outcome {symbol::text $netlist $path lvds_tx}
} -match glob -result {symbol: PIN vref of * lacks its DIRECTION or USE}

test symbol-pin-unknown-direction {a PIN with an unknown DIRECTION fails} -body {
    set path [lef_with feedthrough.lef "  PIN vref\n    DIRECTION INPUT ;\n" "  PIN vref\n    DIRECTION FEEDTHRU ;\n"]
    outcome {symbol::text $netlist $path lvds_tx}
} -match glob -result {symbol: PIN vref of * has the unknown DIRECTION FEEDTHRU}

test symbol-pin-no-end {a PIN without its END fails} -body {
    set path [lef_with no_end.lef "  END outn\n" ""]
    outcome {symbol::pins $path lvds_tx}
} -match glob -result {symbol: PIN outn of * has no END}

test symbol-lef-cut {an abstract cut off before its macro ends fails} -body {
    set path [write lef_cut.lef [string range $lef_text 0 [expr {[string length $lef_text] / 2}]]]
    outcome {symbol::pins $path lvds_tx}
} -match glob -result {symbol: * has no whole MACRO lvds_tx}

# ------------------------------------------------------------------------------
# Symbol testbench
# ------------------------------------------------------------------------------
test symbol-bench-committed {the testbench netlists the symbol in port order and matches dc.sp} -body {
    symbol_bench::check [file join $scratch bench_committed]
} -result 1 -match regexp -output {^summary  Vod 35\d\.\d{3} and 35\d\.\d{3} mV from the symbol's testbench, }

test symbol-bench-swapped {the symbol with outp and outn swapped fails} -body {
    symbol_bench::check [file join $scratch bench_swapped] [file join $root tests faults symbol_outp_outn_swap.patch]
} -result 0 -match glob -output {symbol_bench  xdut connects vdd GND inp inn ibias vref outn outp, not *
symbol_bench  Vod with inp at 1 is -35*
symbol_bench  Vod with inp at 0 is -35*
summary  *}

test instance-good {the instance line in port order has no fault} -body {
    symbol_bench::instance_faults "$line_good\nrload outp outn 100\n" $ports
} -result {}

test instance-swapped {swapped nets on the instance line are a fault} -body {
    symbol_bench::instance_faults "xdut vdd GND inp inn ibias vref outn outp lvds_tx\n" $ports
} -result {{xdut connects vdd GND inp inn ibias vref outn outp, not vdd GND inp inn ibias vref outp outn}}

test instance-twice {two instance lines are a fault} -body {
    symbol_bench::instance_faults "$line_good\n$line_good\n" $ports
} -result {{the netlist holds 2 instance lines of xdut, not one}}

test instance-missing {no instance line is a fault} -body {
    symbol_bench::instance_faults "*  xdut -  lvds_tx  IS MISSING !!!!\n" $ports
} -result {{the netlist holds 0 instance lines of xdut, not one}}

test instance-own-subckt {an empty .subckt lvds_tx written by xschem is a fault} -body {
    symbol_bench::instance_faults "$line_good\n.subckt lvds_tx vdd vss\n.ends\n" $ports
} -result {{the netlist defines its own .subckt lvds_tx}}

test instance-other-cell {an instance of another cell is a fault} -body {
    symbol_bench::instance_faults "xdut vdd GND inp inn ibias vref outp outn lvds_rx\n" $ports
} -result {{xdut instantiates lvds_rx, not lvds_tx}}

test vod-inside {Vod 0.099 mV apart either way passes} -body {
    list [symbol_bench::vod_faults {354.449 354.350} {354.350 354.449}] \
         [symbol_bench::vod_faults {354.350 354.449} {354.449 354.350}]
} -result {{} {}}

test vod-past-schematic-high {Vod 0.101 mV above the dc bench fails} -body {
    symbol_bench::vod_faults {354.451 354.350} {354.350 354.350}
} -result {{Vod with inp at 1 is 354.451 mV from the symbol's testbench and 354.350 mV from the dc bench}}

test vod-past-bench-high {Vod 0.101 mV below the dc bench fails} -body {
    symbol_bench::vod_faults {354.350 354.249} {354.350 354.350}
} -result {{Vod with inp at 0 is 354.249 mV from the symbol's testbench and 354.350 mV from the dc bench}}

test vods-garbled {a garbled Vod fails} -body {
    outcome {symbol_bench::vods "vod_mv = 3.5e+02\nvod_mv = nan(x)\n" run.log}
} -result {symbol_bench: garbled Vod in run.log: vod_mv = nan(x)}

test vods-one-state {a Vod printed for one data state only fails} -body {
    outcome {symbol_bench::vods "vod_mv = 3.543502e+02\n" run.log}
} -result {symbol_bench: run.log prints Vod 1 times, not once in each data state}

cleanupTests
