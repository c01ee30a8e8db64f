# ==============================================================================
# symbol.tcl    xschem symbol of lvds_tx from its netlist
# ==============================================================================

set symbol_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $symbol_root alavex files.tcl]

namespace eval symbol {
    namespace import ::tcl::mathop::+ ::tcl::mathop::-

    variable version           "xschem version=3.4.7 file_version=1.2"
    variable pitch             40      ;# pin spacing along a side
    variable stub              20      ;# pin line outside the body
    variable least_half_width  130
    variable least_half_height 60
    variable direction         {INPUT in OUTPUT out INOUT inout}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Ports of the subcircuit in their order, continuation lines joined
proc symbol::ports {netlist cell} {
    set text [regsub -all {\n\+} [files::slurp $netlist symbol] { }]
    set found [regexp -all -inline -line -nocase "^\\s*\\.subckt\\s+$cell\\y(.*)\$" $text]
    if {[llength $found] != 2} {
        error "symbol: $netlist defines .subckt $cell [expr {[llength $found] / 2}] times, not once"
    }
    set ports {}
    foreach word [lindex $found 1] {
        if {[string first = $word] >= 0} {
            break
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            error "symbol: garbled port '$word' on the .subckt $cell line of $netlist"
        }
        if {$word in $ports} {
            error "symbol: port $word repeated on the .subckt $cell line of $netlist"
        }
        lappend ports $word
    }
    if {[llength $ports] == 0} {
        error "symbol: the .subckt $cell line of $netlist has no ports"
    }
    return $ports
}

# Direction and use of each PIN of the abstract
proc symbol::pins {lef cell} {
    set text [files::slurp $lef symbol]
    if {![regexp "\nMACRO\\s+$cell\\s*\n(.*)\nEND\\s+$cell\\s*\n" $text -> body]} {
        error "symbol: $lef has no whole MACRO $cell"
    }
    set pins {}
    set name {}
    foreach line [split $body \n] {
        if {$name eq {}} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
                if {[dict exists $pins $name]} {
                    error "symbol: PIN $name repeated in $lef"
                }
                set direction {}
                set use {}
            }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> last] && $last eq $name} {
            if {$direction eq {} || $use eq {}} {
                error "symbol: PIN $name of $lef lacks its DIRECTION or USE"
            }
            dict set pins $name [list $direction $use]
            set name {}
            continue
        }
        regexp {^\s*DIRECTION\s+(\w+)} $line -> direction
        regexp {^\s*USE\s+(\w+)\s*;} $line -> use
    }
    if {$name ne {}} {
        error "symbol: PIN $name of $lef has no END"
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# Supplies on top and bottom, inputs on the left and outputs on the right,
# each side in the subcircuit's order
proc symbol::side {direction use} {
    switch -- $use {
        POWER   { return top }
        GROUND  { return bottom }
    }
    return [expr {$direction eq "INPUT" ? "left" : "right"}]
}

# Offsets of count pins centred on a side
proc symbol::offsets {count} {
    variable pitch
    set offsets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend offsets [expr {($index - ($count - 1) / 2.0) * $pitch}]
    }
    return $offsets
}

proc symbol::number {value} {
    return [expr {$value == round($value) ? int(round($value)) : $value}]
}

proc symbol::text {netlist lef cell} {
    variable version
    variable pitch
    variable stub
    variable least_half_width
    variable least_half_height
    variable direction

    set ports [ports $netlist $cell]
    set pins  [pins $lef $cell]
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "symbol: port $port of $netlist has no PIN in $lef"
        }
    }
    foreach name [dict keys $pins] {
        if {$name ni $ports} {
            error "symbol: PIN $name of $lef is no port of $netlist"
        }
    }

    set sides {top {} bottom {} left {} right {}}
    foreach port $ports {
        lassign [dict get $pins $port] sense use
        if {![dict exists $direction $sense]} {
            error "symbol: PIN $port of $lef has the unknown DIRECTION $sense"
        }
        dict lappend sides [side $sense $use] $port
    }
    set rows    [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set columns [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set half_height [expr {max($least_half_height, ($rows + 1) * $pitch / 2)}]
    set half_width  [expr {max($least_half_width, ($columns + 1) * $pitch / 2)}]

    # Pin ends, stubs and labels by side
    set place {}
    foreach {where names} $sides {
        foreach name $names offset [offsets [llength $names]] {
            set offset [number $offset]
            switch -- $where {
                left   { set end [list [- -$half_width $stub] $offset] ; set inner [list -$half_width $offset] }
                right  { set end [list [+ $half_width $stub] $offset]  ; set inner [list $half_width $offset] }
                top    { set end [list $offset [- -$half_height $stub]] ; set inner [list $offset -$half_height] }
                bottom { set end [list $offset [+ $half_height $stub]]  ; set inner [list $offset $half_height] }
            }
            dict set place $name [list $where $end $inner]
        }
    }

    set lines [list "v {$version * Written by views/symbol.tcl from the .subckt line of [file tail $netlist]\
                     and the PIN directions of [file tail $lef], do not edit}"]
    set format "@name [join [lmap port $ports {string cat @@ $port}]] @symname"
    lappend lines "G {}" "K {type=primitive" "format=\"$format\"" {template="name=x1"} "}" "V {}" "S {}" "E {}"
    set corners [list -$half_width -$half_height $half_width -$half_height $half_width $half_height \
                     -$half_width $half_height -$half_width -$half_height]
    lappend lines "P 4 5 $corners {}"

    # Pins in the subcircuit's order
    foreach port $ports {
        lassign [dict get $place $port] where end inner
        lassign $end x y
        lassign $inner x_body y_body
        set sense [dict get $direction [lindex [dict get $pins $port] 0]]
        lappend lines "L 7 $x $y $x_body $y_body {}"
        lappend lines "B 5 [- $x 2.5] [- $y 2.5] [+ $x 2.5] [+ $y 2.5] {name=$port dir=$sense}"
        switch -- $where {
            left   { lappend lines "T {$port} [+ $x_body 5] [- $y_body 6] 0 0 0.2 0.2 {}" }
            right  { lappend lines "T {$port} [- $x_body 5] [- $y_body 6] 0 1 0.2 0.2 {}" }
            top    { lappend lines "T {$port} [- $x_body 10] [+ $y_body 5] 0 0 0.2 0.2 {}" }
            bottom { lappend lines "T {$port} [- $x_body 10] [- $y_body 17] 0 0 0.2 0.2 {}" }
        }
    }
    lappend lines "T {@symname} -30 -6 0 0 0.3 0.3 {}"
    lappend lines "T {@name} [+ $half_width 5] [- -20 $half_height] 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: symbol.tcl NETLIST LEF SYMBOL"
        exit 1
    }
    lassign $argv netlist lef path
    if {[catch {symbol::text $netlist $lef lvds_tx} text]} {
        puts stderr $text
        exit 1
    }
    files::spit $path $text
}
