# ==============================================================================
# serializer.tcl    Co-simulated serializer bits and its driven run
# ==============================================================================

set serializer_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $serializer_root alavex files.tcl]

namespace eval serializer {
    variable root $serializer_root

    # --------------------------------------------------------------------------
    # Inputs and limits
    # --------------------------------------------------------------------------
    variable testbench  digital/prbs7_tb.v
    variable fragment   benches/serializer.sp
    variable alone      benches/serializer_alone.sp
    variable folder     build/digital/alone
    variable driven_log build/signoff/lvds_tx.sim.cosim/spec/cosim/tt/run.log
    variable period     127
    variable high_share 0.9     ;# a one stands above this share of vdd
    variable low_share  0.1     ;# a zero below it
    variable figures    {bits errors ones zeros far_high_mv far_low_mv}
    variable numeral    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A finite number as ngspice prints it. Tcl's string is double also takes nan,
# inf and hexadecimal, which no figure may be.
proc serializer::number {text} {
    variable numeral
    return [regexp $numeral $text]
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
# The testbench's REFERENCE, bit 0 first, from its sized binary parts
proc serializer::reference {path} {
    variable period
    set text [files::slurp $path serializer]
    if {![regexp {localparam\s*\[0:PERIOD-1\]\s*REFERENCE\s*=\s*\{([^\}]*)\}} $text -> body]} {
        error "serializer: $path holds no REFERENCE"
    }
    set bits ""
    foreach part [split $body ,] {
        if {![regexp {^\s*(\d+)'b([01]+)\s*$} $part -> width digits] || $width != [string length $digits]} {
            error "serializer: garbled part of REFERENCE in $path: [string trim $part]"
        }
        append bits $digits
    }
    if {[string length $bits] != $period} {
        error "serializer: REFERENCE in $path holds [string length $bits] bits, not $period"
    }
    return $bits
}

# ------------------------------------------------------------------------------
# Sampled bits
# ------------------------------------------------------------------------------
# Bits from the lines "bit K = LEVEL LEVEL_N" of the co-simulation alone,
# after its line "vdd = V". A one needs data high and data_n low, a zero the
# other way round, and any level between the two shares fails.
proc serializer::sampled {output} {
    variable period
    variable high_share
    variable low_share
    set supplies [regexp -all -inline -line {^vdd = (\S+)$} $output]
    if {[llength $supplies] != 2 || ![number [lindex $supplies 1]]
            || [lindex $supplies 1] <= 0} {
        error "serializer: the co-simulation printed no single vdd"
    }
    set vdd  [lindex $supplies 1]
    set high [expr {$high_share * $vdd}]
    set low  [expr {$low_share * $vdd}]
    set bits ""
    foreach line [split $output \n] {
        if {![regexp {^bit\M} $line]} {
            continue
        }
        if {![regexp {^bit (\d+) = (\S+) (\S+)$} $line -> index level level_n]
                || ![number $level] || ![number $level_n]} {
            error "serializer: garbled line: $line"
        }
        if {$index != [string length $bits]} {
            error "serializer: bit $index follows [string length $bits] bits"
        }
        if {$level > $high && $level_n < $low} {
            append bits 1
        } elseif {$level < $low && $level_n > $high} {
            append bits 0
        } else {
            error "serializer: bit $index has data at $level V and data_n at $level_n V, not one logic level each"
        }
    }
    if {[string length $bits] != $period} {
        error "serializer: the co-simulation gave [string length $bits] bits, not $period"
    }
    return $bits
}

# The bits that differ from the reference, as "bit K is B, the reference R"
proc serializer::differences {bits reference} {
    set found {}
    for {set index 0} {$index < [string length $reference]} {incr index} {
        set bit [string index $bits $index]
        set expected [string index $reference $index]
        if {$bit ne $expected} {
            lappend found "bit $index is $bit, the reference $expected"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Co-simulation alone
# ------------------------------------------------------------------------------
# The decks are copied into the run folder with $ROOT written out, as
# signoff does for its runs
proc serializer::simulate {folder} {
    variable root
    variable fragment
    variable alone
    file delete -force $folder
    file mkdir $folder
    foreach path [list $fragment $alone] {
        set text [files::slurp [file join $root $path] serializer]
        files::spit [file join $folder [file tail $path]] [string map [list {$ROOT} $root] $text]
    }
    set deck [file tail $alone]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck >run.log 2>&1"} message]} {
        error "serializer: ngspice failed on $deck in $folder: $message"
    }
    return [files::slurp [file join $folder run.log] serializer]
}

proc serializer::check_alone {output reference_path} {
    variable period
    set reference [reference $reference_path]
    set found [differences [sampled $output] $reference]
    foreach line $found {
        puts "serializer  $line"
    }
    puts "summary  [expr {$period - [llength $found]}] of $period bits equal the reference"
    return [expr {[llength $found] == 0}]
}

# ------------------------------------------------------------------------------
# Driven run
# ------------------------------------------------------------------------------
# Figures of the driven run from its ngspice log, each printed once as
# "name = number"
proc serializer::driven_figures {path} {
    variable figures
    set values {}
    foreach line [split [files::slurp $path serializer] \n] {
        if {![regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {![number $value]} {
            error "serializer: garbled figure in $path: $line"
        }
        if {[dict exists $values $name]} {
            error "serializer: $name is printed twice in $path"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "serializer: $path prints no $name"
        }
    }
    return $values
}

# Every bit of the pattern is judged, none is received inverted, and the far
# end stands above zero for each one and below it for each zero. The deck
# starts the far end's least and greatest at 1 kV and -1 kV, so a pattern
# without a one or without a zero leaves a start standing as a figure, and
# fails here.
proc serializer::check_driven {path} {
    variable period
    set values [driven_figures $path]
    dict with values {}
    set failures {}
    if {$bits != $period} {
        lappend failures "the run judged [format %g $bits] bits, not $period"
    }
    if {$ones + $zeros != $bits} {
        lappend failures "the run counted [format %g $ones] ones and [format %g $zeros] zeros in [format %g $bits] bits"
    }
    if {$ones < 1} {
        lappend failures "the pattern holds no one, so far_high_mv reads no bit"
    }
    if {$zeros < 1} {
        lappend failures "the pattern holds no zero, so far_low_mv reads no bit"
    }
    if {$errors != 0} {
        lappend failures "[format %g $errors] bits arrive inverted at the far end"
    }
    set high [format %.1f $far_high_mv]
    set low  [format %.1f $far_low_mv]
    if {$ones >= 1 && $far_high_mv <= 0} {
        lappend failures "the far end falls to $high mV during a one"
    }
    if {$zeros >= 1 && $far_low_mv >= 0} {
        lappend failures "the far end rises to $low mV during a zero"
    }
    foreach line $failures {
        puts "cosim  $line"
    }
    puts "summary  [format %g $bits] bits, [format %g $errors] errors, far end at least $high mV for a one\
          and at most $low mV for a zero"
    return [expr {[llength $failures] == 0}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc serializer::main {arguments} {
    variable root
    variable folder
    variable testbench
    variable driven_log
    switch -- [lindex $arguments 0] {
        alone {
            set run [file join $root $folder]
            return [check_alone [simulate $run] [file join $root $testbench]]
        }
        driven {
            return [check_driven [file join $root $driven_log]]
        }
        default {
            error "usage: serializer.tcl alone|driven"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {serializer::main $argv} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {!$passed}]
}
