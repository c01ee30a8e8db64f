# ==============================================================================
# klayout_lvs.test    Inputs and verdict of the kit's KLayout LVS deck
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests klayout_lvs]
set cases   [file join $root tests cases klayout_lvs]
set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set kit     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set deck    [file join $kit ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
source [file join $root alavex files.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Exit code and output of the script
proc script {args} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root checks klayout_lvs.py] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc drawn {name top} {
    global root python scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $root tests cases klayout_lvs_cases.py] $name $gds $top
    return $gds
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# Labels of each cell of a GDS, as cell and sorted texts
proc labels {gds} {
    global python
    set code {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    texts = sorted(s.text_string for i in layout.layer_indexes() for s in cell.shapes(i).each(db.Shapes.STexts))
    print(cell.name, " ".join(texts) or "-")
}
    return [split [string trim [exec $python -c $code $gds]] \n]
}

# The deck on the block's inputs with the schematic passed through a map of
# strings, and the script's verdict on its run
proc deck {name map} {
    global root python deck scratch
    set folder [file join $scratch $name]
    script inputs [file join $root build gds lvds_tx.gds] [file join $root design lvds_tx.spice] $folder
    set cdl [file join $folder lvds_tx.cdl]
    files::spit $cdl [string map $map [files::slurp $cdl]]
    exec $python $deck --layout=[file join $folder lvds_tx.gds] --netlist=$cdl --topcell=lvds_tx \
        --run_dir=[file join $folder run] >& [file join $folder run_lvs.out]
    return [script verdict [file join $folder run] lvds_tx]
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
test block-schematic {every kit device call of the block becomes an element line} -body {
    set folder [file join $scratch block]
    script inputs [file join $root build gds lvds_tx.gds] [file join $root design lvds_tx.spice] $folder
    set text [files::slurp [file join $folder lvds_tx.cdl]]
    set calls [llength [regexp -all -inline -line {^X\S+} [files::slurp [file join $root design lvds_tx.spice]]]]
    set elements [llength [regexp -all -inline -line {^[MRC]\S+ } $text]]
    list [expr {$calls == $elements}] [regexp -all -line {^X} $text] \
        [lsearch -inline [split $text \n] {Mbias *}] \
        [lsearch -inline [split $text \n] {Rsensep *}] \
        [lsearch -inline [split $text \n] {Cmiller1 *}]
} -result {1 0 {Mbias ibias ibias vss vss sg13_hv_nmos w=10u l=0.7u ng=1} {Rsensep outp vcms vss rhigh w=1u l=13.39u} {Cmiller1 vcmfb ptop cap_cmim w=25.6u l=25.6u}}

test continued {continuation lines join the line before them} -body {
    set folder [file join $scratch continued]
    set result [script inputs [drawn labels pair] [file join $cases continued.spice] $folder]
    list [lindex $result 0] [lsearch -all -inline [split [files::slurp [file join $folder pair.cdl]] \n] {[MRC]*}]
} -result {0 {{Mn out in vss vss sg13_hv_nmos w=4u l=0.45u ng=1} {Mp out in vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2} {Rload out vdd vss rhigh w=1u l=13.39u} {Cload out vss cap_cmim w=25.6u l=25.6u}}}

test hierarchy {a call of a subcircuit that is no kit device fails} -body {
    script inputs [drawn labels pair] [file join $cases hierarchy.spice] [file join $scratch hierarchy]
} -match glob -result {1 {klayout_lvs: */hierarchy.spice line 7: Xbuffer calls no kit device that the deck reads as an element}}

test resistor-nets {an rhigh with two nets fails} -body {
    script inputs [drawn labels pair] [file join $cases resistor_nets.spice] [file join $scratch resistor_nets]
} -match glob -result {1 {klayout_lvs: */resistor_nets.spice line 6: XRload has 2 nets, rhigh takes 3}}

test source {a line that is no device call fails} -body {
    script inputs [drawn labels pair] [file join $cases source.spice] [file join $scratch source]
} -match glob -result {1 {klayout_lvs: */source.spice line 7: unparsed line: Vsupply vdd vss 3.3}}

test two-subcircuits {a second subcircuit fails} -body {
    script inputs [drawn labels pair] [file join $cases two_subcircuits.spice] [file join $scratch two_subcircuits]
} -match glob -result {1 {klayout_lvs: */two_subcircuits.spice line 9: a second subcircuit, the deck's input holds one}}

test open {a subcircuit without its end fails} -body {
    script inputs [drawn labels pair] [file join $cases open.spice] [file join $scratch open]
} -match glob -result {1 {klayout_lvs: */open.spice holds no complete subcircuit}}

test missing-netlist {a missing netlist fails} -body {
    script inputs [drawn labels pair] [file join $cases no_such.spice] [file join $scratch missing_netlist]
} -match glob -result {1 {klayout_lvs: cannot read */no_such.spice}}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
test labels {the top cell keeps its labels and the device cells lose theirs} -body {
    set folder [file join $scratch labels]
    set result [script inputs [drawn labels pair] [file join $cases continued.spice] $folder]
    list [lindex $result 1] [lsort [labels [file join $folder pair.gds]]]
} -result {{klayout_lvs  inputs  2 labels of pair kept, 3 labels of 1 device cell removed} {{device -} {pair in out}}}

test no-top-labels {a top cell without labels fails} -body {
    script inputs [drawn no_top_labels pair] [file join $cases continued.spice] [file join $scratch no_top_labels]
} -match glob -result {1 {klayout_lvs: */no_top_labels.gds holds no label in its top cell pair}}

test other-top {a top cell other than the subcircuit fails} -body {
    script inputs [drawn labels other] [file join $cases continued.spice] [file join $scratch other_top]
} -match glob -result {1 {klayout_lvs: */labels.gds has top cell other, */continued.spice the subcircuit pair}}

test two-tops {a GDS with two top cells fails} -body {
    script inputs [drawn two_tops pair] [file join $cases continued.spice] [file join $scratch two_tops]
} -match glob -result {1 {klayout_lvs: */two_tops.gds holds 2 top cells, not one}}

test missing-gds {a missing GDS fails} -body {
    script inputs [file join $scratch no_such.gds] [file join $cases continued.spice] [file join $scratch missing_gds]
} -match glob -result {1 {klayout_lvs: cannot read */no_such.gds}}

test garbled-gds {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    script inputs $path [file join $cases continued.spice] [file join $scratch garbled_gds]
} -match glob -result {1 {klayout_lvs: */garbled.gds is not a GDS file*}}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
test block {the deck matches the block} -body {
    set result [deck match {}]
    puts [join [lines $result "klayout_lvs  devices *"] \n]
    list [lindex $result 0] [lines $result "klayout_lvs  labels *"] [lines $result "klayout_lvs  deck *"] \
        [lines $result "summary *"]
} -result {0 {{klayout_lvs  labels  ptop, vcms on matched nets, no pins of the schematic}} {{klayout_lvs  deck  INFO : Congratulations! Netlists match.}} {{summary  lvds_tx netlists match, 31 devices, 22 nets and 8 pins paired, 0 mismatches}}}

test moved-drain {a schematic with one switch drain moved from outn to outp fails} -body {
    set result [deck moved {"Mswnn outn " "Mswnn outp "}]
    list [lindex $result 0] [lines $result "klayout_lvs  deck *"] [llength [lines $result "klayout_lvs  mismatch *"]]
} -match glob -result {1 {{klayout_lvs  deck  ERROR : Netlists don't match}} [1-9]*}

test log-against-database {a log that says match beside a database that does not fails} -body {
    set run [file join $scratch moved run]
    set log [file join $run lvds_tx.log]
    files::spit $log "INFO : Congratulations! Netlists match.\n"
    set result [script verdict $run lvds_tx]
    list [lindex $result 0] [lines $result "summary *"]
} -match glob -result {1 {{summary  lvds_tx netlists do not match, * [1-9]* mismatches}}}

test no-result {a log without a comparison result fails} -body {
    set run [file join $scratch no_result]
    file mkdir $run
    files::spit [file join $run lvds_tx.log] "LVS Total Run time 1.7 seconds\n"
    script verdict $run lvds_tx
} -match glob -result {1 {klayout_lvs: */no_result/lvds_tx.log holds no comparison result}}

test garbled-database {a garbled database fails} -body {
    set run [file join $scratch garbled_database]
    file mkdir $run
    files::spit [file join $run lvds_tx.log] "INFO : Congratulations! Netlists match.\n"
    files::spit [file join $run lvds_tx.lvsdb] "this is no LVS database\n"
    script verdict $run lvds_tx
} -match glob -result {1 {klayout_lvs: */garbled_database/lvds_tx.lvsdb holds no comparison}}

test missing-run {a missing run fails} -body {
    script verdict [file join $scratch no_such_run] lvds_tx
} -match glob -result {1 {klayout_lvs: cannot read */no_such_run/lvds_tx.log}}

cleanupTests
