# ==============================================================================
# serializer.test    PRBS7 testbench, co-simulated bits and the driven run
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases digital]
set scratch [file join $root build tests serializer]
source [file join $root benches serializer.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc write {path text} {
    files::spit $path $text
    return $path
}

# Exit code and output of make digital-test in a copy of the serializer and
# the Makefile, with a patch applied first where one is named
proc digital_test {name {patch {}}} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root digital] [file join $root Makefile] $copy
    if {$patch ne {}} {
        exec patch -s -p1 -d $copy -i $patch
    }
    set status 0
    if {[catch {exec make -s -C $copy digital-test 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc verdict {result} {
    lassign $result status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(FAIL|\d+ passed)}]
    return [list [expr {$status != 0}] {*}$lines]
}

# Lines "bit K = LEVEL LEVEL_N" after "vdd = 3.3" for a string of bits,
# with changes
proc printed {bits args} {
    set lines {}
    for {set index 0} {$index < [string length $bits]} {incr index} {
        if {[string index $bits $index]} {
            lappend lines "bit $index = 3.3 0"
        } else {
            lappend lines "bit $index = 0 3.3"
        }
    }
    foreach {index line} $args {
        lset lines $index $line
    }
    return "vdd = 3.3\n[join $lines \n]"
}

# A driven run's log with figures changed or dropped ("-")
proc driven_log {name args} {
    global scratch
    set figures {bits 1.270000e+02 errors 0.000000e+00 ones 6.400000e+01 zeros 6.300000e+01
        far_high_mv 1.777000e+02 far_low_mv -1.775800e+02}
    foreach {figure value} $args {
        dict set figures $figure $value
    }
    set text "Circuit: * cosim\nNo. of Data Rows : 18001\n"
    dict for {figure value} $figures {
        if {$value ne "-"} {
            append text "$figure = $value\n"
        }
    }
    return [write [file join $scratch $name.log] $text]
}

set reference [serializer::reference [file join $root digital prbs7_tb.v]]

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
test testbench {the serializer passes every check of its testbench} -body {
    verdict [digital_test clean]
} -result {0 {10 passed, 0 failed}}

test wrong-tap {x^7 + x^5 + 1, the fault of the sign-off, fails the period} -body {
    verdict [digital_test wrong_tap [file join $root tests faults prbs7_wrong_tap.patch]]
} -result {1 {FAIL  repeats after 127 bits} {0 passed, 1 failed}}

test stuck-high {a constant output fails as repeating after fewer bits} -body {
    verdict [digital_test stuck_high [file join $cases stuck_high.patch]]
} -result {1 {FAIL  repeats after no fewer bits} {1 passed, 1 failed}}

test data-inverted {63 ones in a period fail the balance} -body {
    verdict [digital_test data_inverted [file join $cases data_inverted.patch]]
} -result {1 {FAIL  64 ones in a period} {2 passed, 1 failed}}

test no-run-of-seven-ones {a longest run of six ones fails} -body {
    verdict [digital_test no_run_of_seven_ones [file join $cases no_run_of_seven_ones.patch]]
} -result {1 {FAIL  one run of seven ones} {4 passed, 1 failed}}

test run-of-eight-ones {a run of eight ones fails} -body {
    verdict [digital_test run_of_eight_ones [file join $cases run_of_eight_ones.patch]]
} -result {1 {FAIL  no run of eight ones} {5 passed, 1 failed}}

test run-of-seven-zeros {a run of seven zeros fails} -body {
    verdict [digital_test run_of_seven_zeros [file join $cases run_of_seven_zeros.patch]]
} -result {1 {FAIL  no run of seven zeros} {6 passed, 1 failed}}

test seed-shifted {the same sequence from another seed fails the reference} -body {
    verdict [digital_test seed_shifted [file join $cases seed_shifted.patch]]
} -result {1 {FAIL  first 32 bits equal the reference} {7 passed, 1 failed}}

test complement-slip {data_n equal to data at one bit fails} -body {
    verdict [digital_test complement_slip [file join $cases complement_slip.patch]]
} -result {1 {FAIL  data_n is the complement at every bit} {9 passed, 1 failed}}

test serializer-missing {make digital-test fails without the serializer} -body {
    set copy [file join $scratch missing]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root digital] [file join $root Makefile] $copy
    file delete [file join $copy digital prbs7.v]
    catch {exec make -s -C $copy digital-test 2>@1}
} -result 1

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
test reference {the testbench's reference is the 127 bits of x^7 + x^6 + 1 from seven ones} -body {
    set bits [string repeat 1 7]
    while {[string length $bits] < 127} {
        set n [string length $bits]
        append bits [expr {[string index $bits [expr {$n - 6}]] ^ [string index $bits [expr {$n - 7}]]}]
    }
    list [string length $reference] [expr {$bits eq $reference}] [string range $reference 0 31]
} -result {127 1 11111110000001000001100001010001}

test reference-width {a part whose width differs from its digits fails} -body {
    set path [write [file join $scratch width.v] \
        "localparam \[0:PERIOD-1\] REFERENCE = {\n 32'b[string range $reference 0 30],\n 96'b[string range $reference 31 end]\n};"]
    outcome {serializer::reference $path}
} -result "serializer: garbled part of REFERENCE in [file join $scratch width.v]: 32'b[string range $reference 0 30]"

test reference-short {126 bits fail} -body {
    set path [write [file join $scratch short.v] \
        "localparam \[0:PERIOD-1\] REFERENCE = {\n 126'b[string range $reference 0 125]\n};"]
    outcome {serializer::reference $path}
} -result "serializer: REFERENCE in [file join $scratch short.v] holds 126 bits, not 127"

test reference-absent {a file without REFERENCE fails} -body {
    set path [write [file join $scratch absent.v] "module nothing; endmodule\n"]
    outcome {serializer::reference $path}
} -result "serializer: [file join $scratch absent.v] holds no REFERENCE"

test reference-missing {a missing testbench fails} -body {
    outcome {serializer::reference [file join $scratch none.v]}
} -result "serializer: cannot read [file join $scratch none.v]"

# ------------------------------------------------------------------------------
# Sampled bits
# ------------------------------------------------------------------------------
test sampled {127 clean lines give the bits} -body {
    expr {[serializer::sampled [printed $reference]] eq $reference}
} -result 1

test high-limit {a one at 2.98 V passes and at 2.96 V fails, 0.9 of 3.3 V lying between} -body {
    list [outcome {serializer::sampled [printed $reference 0 "bit 0 = 2.98 0"]}] \
        [outcome {serializer::sampled [printed $reference 0 "bit 0 = 2.96 0"]}]
} -result {ok {serializer: bit 0 has data at 2.96 V and data_n at 0 V, not one logic level each}}

test low-limit {a zero's data_n at 0.32 V passes and at 0.34 V fails, 0.1 of 3.3 V lying between} -body {
    list [outcome {serializer::sampled [printed $reference 0 "bit 0 = 3.3 0.32"]}] \
        [outcome {serializer::sampled [printed $reference 0 "bit 0 = 3.3 0.34"]}]
} -result {ok {serializer: bit 0 has data at 3.3 V and data_n at 0.34 V, not one logic level each}}

test not-complement {data and data_n both high fail} -body {
    outcome {serializer::sampled [printed $reference 126 "bit 126 = 3.3 3.3"]}
} -result {serializer: bit 126 has data at 3.3 V and data_n at 3.3 V, not one logic level each}

test garbled-line {a level that is no number fails} -body {
    outcome {serializer::sampled [printed $reference 5 "bit 5 = 3.3 nan-ish"]}
} -result {serializer: garbled line: bit 5 = 3.3 nan-ish}

test bits-short {126 bits fail} -body {
    outcome {serializer::sampled [printed [string range $reference 0 125]]}
} -result {serializer: the co-simulation gave 126 bits, not 127}

test bits-out-of-order {a bit out of order fails} -body {
    outcome {serializer::sampled [printed $reference 3 "bit 4 = 0 3.3"]}
} -result {serializer: bit 4 follows 3 bits}

test no-bits {a run that prints no bit fails} -body {
    outcome {serializer::sampled "vdd = 3.3"}
} -result {serializer: the co-simulation gave 0 bits, not 127}

test no-output {an empty run fails} -body {
    outcome {serializer::sampled ""}
} -result {serializer: the co-simulation printed no single vdd}

test vdd-garbled {a supply that is no number fails} -body {
    outcome {serializer::sampled [string map {"vdd = 3.3" "vdd = 3,3"} [printed $reference]]}
} -result {serializer: the co-simulation printed no single vdd}

test vdd-twice {a supply printed twice fails} -body {
    outcome {serializer::sampled "vdd = 3.3\n[printed $reference]"}
} -result {serializer: the co-simulation printed no single vdd}

test differences {a flipped first and last bit are both named, in order} -body {
    set bits [string replace $reference 0 0 0]
    set bits [string replace $bits 126 126 1]
    serializer::differences $bits $reference
} -result {{bit 0 is 0, the reference 1} {bit 126 is 1, the reference 0}}

# ------------------------------------------------------------------------------
# Co-simulation alone
# ------------------------------------------------------------------------------
test alone {the Verilator model's first 127 bits in ngspice equal the reference} -body {
    set output [serializer::simulate [file join $scratch alone]]
    serializer::check_alone $output [file join $root digital prbs7_tb.v]
} -output "summary  127 of 127 bits equal the reference\n" -result 1

test alone-flipped {a run whose bit 9 differs fails and names it} -body {
    set bits [string replace $reference 9 9 [expr {![string index $reference 9]}]]
    serializer::check_alone [printed $bits] [file join $root digital prbs7_tb.v]
} -output "serializer  bit 9 is 1, the reference 0\nsummary  126 of 127 bits equal the reference\n" -result 0

# ------------------------------------------------------------------------------
# Driven run
# ------------------------------------------------------------------------------
test driven {127 bits without error and the far end on the right side pass} -body {
    serializer::check_driven [driven_log clean]
} -output "summary  127 bits, 0 errors, far end at least 177.7 mV for a one and at most -177.6 mV for a zero\n" -result 1

test driven-error {one inverted bit fails} -body {
    serializer::check_driven [driven_log error errors 1.000000e+00]
} -match glob -output "cosim  1 bits arrive inverted at the far end\n*" -result 0

test driven-short {126 judged bits fail} -body {
    serializer::check_driven [driven_log short bits 1.260000e+02]
} -match glob -output "cosim  the run judged 126 bits, not 127\n*" -result 0

test driven-high-sign {a one at -0.1 mV fails and at 0.1 mV passes} -body {
    list [serializer::check_driven [driven_log high_below far_high_mv -1.0e-01]] \
        [serializer::check_driven [driven_log high_above far_high_mv 1.0e-01]]
} -match glob -output "cosim  the far end falls to -0.1 mV during a one\n*" -result {0 1}

test driven-low-sign {a zero at 0.1 mV fails and at -0.1 mV passes} -body {
    list [serializer::check_driven [driven_log low_above far_low_mv 1.0e-01]] \
        [serializer::check_driven [driven_log low_below far_low_mv -1.0e-01]]
} -match glob -output "cosim  the far end rises to 0.1 mV during a zero\n*" -result {0 1}

test driven-all-ones {a pattern of ones alone fails, with the zeros' start left standing} -body {
    serializer::check_driven [driven_log all_ones ones 1.270000e+02 zeros 0.000000e+00 far_low_mv -1.000000e+06]
} -match glob -output "cosim  the pattern holds no zero, so far_low_mv reads no bit\n*" -result 0

test driven-all-zeros {a pattern of zeros alone fails, with the ones' start left standing} -body {
    serializer::check_driven [driven_log all_zeros ones 0.000000e+00 zeros 1.270000e+02 far_high_mv 1.000000e+06]
} -match glob -output "cosim  the pattern holds no one, so far_high_mv reads no bit\n*" -result 0

test driven-count {ones and zeros that do not add up to the bits fail} -body {
    serializer::check_driven [driven_log count zeros 6.200000e+01]
} -match glob -output "cosim  the run counted 64 ones and 62 zeros in 127 bits\n*" -result 0

test driven-nan {a figure of nan fails} -body {
    set path [driven_log nan far_high_mv nan]
    outcome {serializer::check_driven $path}
} -result "serializer: garbled figure in [file join $scratch nan.log]: far_high_mv = nan"

test driven-inf {a figure of inf fails} -body {
    set path [driven_log inf far_low_mv -inf]
    outcome {serializer::check_driven $path}
} -result "serializer: garbled figure in [file join $scratch inf.log]: far_low_mv = -inf"

test driven-missing-figure {a log without errors fails} -body {
    set path [driven_log no_errors errors -]
    outcome {serializer::check_driven $path}
} -result "serializer: [file join $scratch no_errors.log] prints no errors"

test driven-garbled {a figure that is no number fails} -body {
    set path [driven_log garbled far_low_mv -1.77e-0x1]
    outcome {serializer::check_driven $path}
} -result "serializer: garbled figure in [file join $scratch garbled.log]: far_low_mv = -1.77e-0x1"

test driven-twice {a figure printed twice fails} -body {
    set path [driven_log twice]
    set channel [open $path a]
    puts $channel "errors = 0.000000e+00"
    close $channel
    outcome {serializer::check_driven $path}
} -result "serializer: errors is printed twice in [file join $scratch twice.log]"

test driven-log-missing {a missing log fails} -body {
    outcome {serializer::check_driven [file join $scratch none.log]}
} -result "serializer: cannot read [file join $scratch none.log]"

cleanupTests
