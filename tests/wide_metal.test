# ==============================================================================
# wide_metal.test    Space beside wide metal lines, small cases and the block
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests wide_metal]
set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
source [file join $root alavex files.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Exit code and output of the check on a GDS
proc check {gds} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root checks wide_metal.py] $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A case drawn by the case writer, then checked
proc drawn {name} {
    global root python scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $root tests cases wide_metal_cases.py] $name $gds
    return [check $gds]
}

proc lines {result pattern} {
    return [lsearch -all -inline [split [lindex $result 1] \n] $pattern]
}

# Exit code, every violation and the least lines of one layer's rules
proc outcome {result layer} {
    list [lindex $result 0] [lines $result "wide_metal  violation  *"] [lines $result "wide_metal  least  $layer.*"]
}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
test m1e-space-under {M1.e fails 0.21 um beside a 0.31 um line over a 1.01 um run} -body {
    outcome [drawn m1e_space_under] M1
} -result {1 {{wide_metal  violation  M1.e  0.210 um over a run of 1.010 um at (0.415, 0.505), less than 0.22 um}} {{wide_metal  least  M1.e  0.210 um over a run of 1.010 um at (0.415, 0.505), limit 0.22 um} {wide_metal  least  M1.f  no wide line}}}

test m1e-space-at {M1.e passes exactly 0.22 um beside a 0.31 um line over a 1.01 um run} -body {
    outcome [drawn m1e_space_at] M1
} -result {0 {} {{wide_metal  least  M1.e  0.220 um over a run of 1.010 um at (0.420, 0.505), limit 0.22 um} {wide_metal  least  M1.f  no wide line}}}

test m1e-width-under {M1.e passes 0.21 um beside a 0.29 um line over a 1.01 um run} -body {
    outcome [drawn m1e_width_under] M1
} -result {0 {} {{wide_metal  least  M1.e  no wide line} {wide_metal  least  M1.f  no wide line}}}

test m1e-run-under {M1.e passes 0.21 um beside a 0.31 um line over a 0.99 um run} -body {
    outcome [drawn m1e_run_under] M1
} -result {0 {} {{wide_metal  least  M1.e  no space under 0.44 um beside a wide line} {wide_metal  least  M1.f  no wide line}}}

test m1f-space-under {M1.f fails 0.59 um beside a 10.01 um line over a 10.01 um run, M1.e does not} -body {
    outcome [drawn m1f_space_under] M1
} -result {1 {{wide_metal  violation  M1.f  0.590 um over a run of 10.010 um at (10.305, 5.005), less than 0.6 um}} {{wide_metal  least  M1.e  no space under 0.44 um beside a wide line} {wide_metal  least  M1.f  0.590 um over a run of 10.010 um at (10.305, 5.005), limit 0.6 um}}}

test m1f-space-at {M1.f passes exactly 0.60 um beside a 10.01 um line over a 10.01 um run} -body {
    outcome [drawn m1f_space_at] M1
} -result {0 {} {{wide_metal  least  M1.e  no space under 0.44 um beside a wide line} {wide_metal  least  M1.f  0.600 um over a run of 10.010 um at (10.310, 5.005), limit 0.6 um}}}

test m1f-width-under {M1.f passes 0.59 um beside a 9.99 um line over a 10.01 um run} -body {
    outcome [drawn m1f_width_under] M1
} -result {0 {} {{wide_metal  least  M1.e  no space under 0.44 um beside a wide line} {wide_metal  least  M1.f  no wide line}}}

test m1f-run-under {M1.f passes 0.59 um beside a 10.01 um line over a 9.99 um run} -body {
    outcome [drawn m1f_run_under] M1
} -result {0 {} {{wide_metal  least  M1.e  no space under 0.44 um beside a wide line} {wide_metal  least  M1.f  no space under 1.2 um beside a wide line}}}

# ------------------------------------------------------------------------------
# Metal2
# ------------------------------------------------------------------------------
test m2e-space-under {M2.e fails 0.23 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m2e_space_under] M2
} -result {1 {{wide_metal  violation  M2.e  0.230 um over a run of 1.010 um at (0.515, 0.505), less than 0.24 um}} {{wide_metal  least  M2.e  0.230 um over a run of 1.010 um at (0.515, 0.505), limit 0.24 um} {wide_metal  least  M2.f  no wide line}}}

test m2e-space-at {M2.e passes exactly 0.24 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m2e_space_at] M2
} -result {0 {} {{wide_metal  least  M2.e  0.240 um over a run of 1.010 um at (0.520, 0.505), limit 0.24 um} {wide_metal  least  M2.f  no wide line}}}

test m2e-width-under {M2.e passes 0.23 um beside a 0.38 um line over a 1.01 um run} -body {
    outcome [drawn m2e_width_under] M2
} -result {0 {} {{wide_metal  least  M2.e  no wide line} {wide_metal  least  M2.f  no wide line}}}

test m2e-run-under {M2.e passes 0.23 um beside a 0.40 um line over a 0.99 um run} -body {
    outcome [drawn m2e_run_under] M2
} -result {0 {} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  no wide line}}}

test m2f-space-under {M2.f fails 0.59 um beside a 10.01 um line over a 10.01 um run, M2.e does not} -body {
    outcome [drawn m2f_space_under] M2
} -result {1 {{wide_metal  violation  M2.f  0.590 um over a run of 10.010 um at (10.305, 5.005), less than 0.6 um}} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  0.590 um over a run of 10.010 um at (10.305, 5.005), limit 0.6 um}}}

test m2f-space-at {M2.f passes exactly 0.60 um beside a 10.01 um line over a 10.01 um run} -body {
    outcome [drawn m2f_space_at] M2
} -result {0 {} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  0.600 um over a run of 10.010 um at (10.310, 5.005), limit 0.6 um}}}

test m2f-width-under {M2.f passes 0.59 um beside a 9.99 um line over a 10.01 um run} -body {
    outcome [drawn m2f_width_under] M2
} -result {0 {} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  no wide line}}}

test m2f-run-under {M2.f passes 0.59 um beside a 10.01 um line over a 9.99 um run} -body {
    outcome [drawn m2f_run_under] M2
} -result {0 {} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  no space under 1.2 um beside a wide line}}}

# ------------------------------------------------------------------------------
# Metal3
# ------------------------------------------------------------------------------
test m3e-space-under {M3.e fails 0.23 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m3e_space_under] M3
} -result {1 {{wide_metal  violation  M3.e  0.230 um over a run of 1.010 um at (0.515, 0.505), less than 0.24 um}} {{wide_metal  least  M3.e  0.230 um over a run of 1.010 um at (0.515, 0.505), limit 0.24 um} {wide_metal  least  M3.f  no wide line}}}

test m3e-space-at {M3.e passes exactly 0.24 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m3e_space_at] M3
} -result {0 {} {{wide_metal  least  M3.e  0.240 um over a run of 1.010 um at (0.520, 0.505), limit 0.24 um} {wide_metal  least  M3.f  no wide line}}}

test m3e-width-under {M3.e passes 0.23 um beside a 0.38 um line over a 1.01 um run} -body {
    outcome [drawn m3e_width_under] M3
} -result {0 {} {{wide_metal  least  M3.e  no wide line} {wide_metal  least  M3.f  no wide line}}}

test m3e-run-under {M3.e passes 0.23 um beside a 0.40 um line over a 0.99 um run} -body {
    outcome [drawn m3e_run_under] M3
} -result {0 {} {{wide_metal  least  M3.e  no space under 0.48 um beside a wide line} {wide_metal  least  M3.f  no wide line}}}

test m3f-space-under {M3.f fails 0.59 um beside a 10.01 um line over a 10.01 um run, M3.e does not} -body {
    outcome [drawn m3f_space_under] M3
} -result {1 {{wide_metal  violation  M3.f  0.590 um over a run of 10.010 um at (10.305, 5.005), less than 0.6 um}} {{wide_metal  least  M3.e  no space under 0.48 um beside a wide line} {wide_metal  least  M3.f  0.590 um over a run of 10.010 um at (10.305, 5.005), limit 0.6 um}}}

test m3f-space-at {M3.f passes exactly 0.60 um beside a 10.01 um line over a 10.01 um run} -body {
    outcome [drawn m3f_space_at] M3
} -result {0 {} {{wide_metal  least  M3.e  no space under 0.48 um beside a wide line} {wide_metal  least  M3.f  0.600 um over a run of 10.010 um at (10.310, 5.005), limit 0.6 um}}}

test m3f-width-under {M3.f passes 0.59 um beside a 9.99 um line over a 10.01 um run} -body {
    outcome [drawn m3f_width_under] M3
} -result {0 {} {{wide_metal  least  M3.e  no space under 0.48 um beside a wide line} {wide_metal  least  M3.f  no wide line}}}

test m3f-run-under {M3.f passes 0.59 um beside a 10.01 um line over a 9.99 um run} -body {
    outcome [drawn m3f_run_under] M3
} -result {0 {} {{wide_metal  least  M3.e  no space under 0.48 um beside a wide line} {wide_metal  least  M3.f  no space under 1.2 um beside a wide line}}}

# ------------------------------------------------------------------------------
# Metal4
# ------------------------------------------------------------------------------
test m4e-space-under {M4.e fails 0.23 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m4e_space_under] M4
} -result {1 {{wide_metal  violation  M4.e  0.230 um over a run of 1.010 um at (0.515, 0.505), less than 0.24 um}} {{wide_metal  least  M4.e  0.230 um over a run of 1.010 um at (0.515, 0.505), limit 0.24 um} {wide_metal  least  M4.f  no wide line}}}

test m4e-space-at {M4.e passes exactly 0.24 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m4e_space_at] M4
} -result {0 {} {{wide_metal  least  M4.e  0.240 um over a run of 1.010 um at (0.520, 0.505), limit 0.24 um} {wide_metal  least  M4.f  no wide line}}}

test m4e-width-under {M4.e passes 0.23 um beside a 0.38 um line over a 1.01 um run} -body {
    outcome [drawn m4e_width_under] M4
} -result {0 {} {{wide_metal  least  M4.e  no wide line} {wide_metal  least  M4.f  no wide line}}}

test m4e-run-under {M4.e passes 0.23 um beside a 0.40 um line over a 0.99 um run} -body {
    outcome [drawn m4e_run_under] M4
} -result {0 {} {{wide_metal  least  M4.e  no space under 0.48 um beside a wide line} {wide_metal  least  M4.f  no wide line}}}

test m4f-space-under {M4.f fails 0.59 um beside a 10.01 um line over a 10.01 um run, M4.e does not} -body {
    outcome [drawn m4f_space_under] M4
} -result {1 {{wide_metal  violation  M4.f  0.590 um over a run of 10.010 um at (10.305, 5.005), less than 0.6 um}} {{wide_metal  least  M4.e  no space under 0.48 um beside a wide line} {wide_metal  least  M4.f  0.590 um over a run of 10.010 um at (10.305, 5.005), limit 0.6 um}}}

test m4f-space-at {M4.f passes exactly 0.60 um beside a 10.01 um line over a 10.01 um run} -body {
    outcome [drawn m4f_space_at] M4
} -result {0 {} {{wide_metal  least  M4.e  no space under 0.48 um beside a wide line} {wide_metal  least  M4.f  0.600 um over a run of 10.010 um at (10.310, 5.005), limit 0.6 um}}}

test m4f-width-under {M4.f passes 0.59 um beside a 9.99 um line over a 10.01 um run} -body {
    outcome [drawn m4f_width_under] M4
} -result {0 {} {{wide_metal  least  M4.e  no space under 0.48 um beside a wide line} {wide_metal  least  M4.f  no wide line}}}

test m4f-run-under {M4.f passes 0.59 um beside a 10.01 um line over a 9.99 um run} -body {
    outcome [drawn m4f_run_under] M4
} -result {0 {} {{wide_metal  least  M4.e  no space under 0.48 um beside a wide line} {wide_metal  least  M4.f  no space under 1.2 um beside a wide line}}}

# ------------------------------------------------------------------------------
# Metal5
# ------------------------------------------------------------------------------
test m5e-space-under {M5.e fails 0.23 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m5e_space_under] M5
} -result {1 {{wide_metal  violation  M5.e  0.230 um over a run of 1.010 um at (0.515, 0.505), less than 0.24 um}} {{wide_metal  least  M5.e  0.230 um over a run of 1.010 um at (0.515, 0.505), limit 0.24 um} {wide_metal  least  M5.f  no wide line}}}

test m5e-space-at {M5.e passes exactly 0.24 um beside a 0.40 um line over a 1.01 um run} -body {
    outcome [drawn m5e_space_at] M5
} -result {0 {} {{wide_metal  least  M5.e  0.240 um over a run of 1.010 um at (0.520, 0.505), limit 0.24 um} {wide_metal  least  M5.f  no wide line}}}

test m5e-width-under {M5.e passes 0.23 um beside a 0.38 um line over a 1.01 um run} -body {
    outcome [drawn m5e_width_under] M5
} -result {0 {} {{wide_metal  least  M5.e  no wide line} {wide_metal  least  M5.f  no wide line}}}

test m5e-run-under {M5.e passes 0.23 um beside a 0.40 um line over a 0.99 um run} -body {
    outcome [drawn m5e_run_under] M5
} -result {0 {} {{wide_metal  least  M5.e  no space under 0.48 um beside a wide line} {wide_metal  least  M5.f  no wide line}}}

test m5f-space-under {M5.f fails 0.59 um beside a 10.01 um line over a 10.01 um run, M5.e does not} -body {
    outcome [drawn m5f_space_under] M5
} -result {1 {{wide_metal  violation  M5.f  0.590 um over a run of 10.010 um at (10.305, 5.005), less than 0.6 um}} {{wide_metal  least  M5.e  no space under 0.48 um beside a wide line} {wide_metal  least  M5.f  0.590 um over a run of 10.010 um at (10.305, 5.005), limit 0.6 um}}}

test m5f-space-at {M5.f passes exactly 0.60 um beside a 10.01 um line over a 10.01 um run} -body {
    outcome [drawn m5f_space_at] M5
} -result {0 {} {{wide_metal  least  M5.e  no space under 0.48 um beside a wide line} {wide_metal  least  M5.f  0.600 um over a run of 10.010 um at (10.310, 5.005), limit 0.6 um}}}

test m5f-width-under {M5.f passes 0.59 um beside a 9.99 um line over a 10.01 um run} -body {
    outcome [drawn m5f_width_under] M5
} -result {0 {} {{wide_metal  least  M5.e  no space under 0.48 um beside a wide line} {wide_metal  least  M5.f  no wide line}}}

test m5f-run-under {M5.f passes 0.59 um beside a 10.01 um line over a 9.99 um run} -body {
    outcome [drawn m5f_run_under] M5
} -result {0 {} {{wide_metal  least  M5.e  no space under 0.48 um beside a wide line} {wide_metal  least  M5.f  no space under 1.2 um beside a wide line}}}

# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------
test tm2br-space-under {TM2.bR fails 4.99 um beside a 5.01 um line over a 50.01 um run} -body {
    outcome [drawn tm2br_space_under] TM2
} -result {1 {{wide_metal  violation  TM2.bR  4.990 um over a run of 50.010 um at (7.505, 25.005), less than 5.0 um}} {{wide_metal  least  TM2.bR  4.990 um over a run of 50.010 um at (7.505, 25.005), limit 5.0 um}}}

test tm2br-space-at {TM2.bR passes exactly 5.00 um beside a 5.01 um line over a 50.01 um run} -body {
    outcome [drawn tm2br_space_at] TM2
} -result {0 {} {{wide_metal  least  TM2.bR  5.000 um over a run of 50.010 um at (7.510, 25.005), limit 5.0 um}}}

test tm2br-width-under {TM2.bR passes 4.99 um beside a 4.99 um line over a 50.01 um run} -body {
    outcome [drawn tm2br_width_under] TM2
} -result {0 {} {{wide_metal  least  TM2.bR  no wide line}}}

test tm2br-run-under {TM2.bR passes 4.99 um beside a 5.01 um line over a 49.99 um run} -body {
    outcome [drawn tm2br_run_under] TM2
} -result {0 {} {{wide_metal  least  TM2.bR  no space under 10.0 um beside a wide line}}}


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
test notch {the 0.23 um notch between the 0.50 um arms of one Metal2 polygon fails M2.e} -body {
    outcome [drawn notch] M2
} -result {1 {{wide_metal  violation  M2.e  0.230 um over a run of 3.000 um at (0.615, 1.500), less than 0.24 um}} {{wide_metal  least  M2.e  0.230 um over a run of 3.000 um at (0.615, 1.500), limit 0.24 um} {wide_metal  least  M2.f  no wide line}}}

test corner {corners 0.07 um apart on both axes face each other over no run and pass} -body {
    outcome [drawn corner] M2
} -result {0 {} {{wide_metal  least  M2.e  no space under 0.48 um beside a wide line} {wide_metal  least  M2.f  no wide line}}}

test least-left {of the spaces 0.30 and 0.35 um the left one is the least} -body {
    outcome [drawn least_left] M2
} -result {0 {} {{wide_metal  least  M2.e  0.300 um over a run of 2.000 um at (-0.150, 1.000), limit 0.24 um} {wide_metal  least  M2.f  no wide line}}}

test least-right {of the spaces 0.35 and 0.30 um the right one is the least} -body {
    outcome [drawn least_right] M2
} -result {0 {} {{wide_metal  least  M2.e  0.300 um over a run of 2.000 um at (0.550, 1.000), limit 0.24 um} {wide_metal  least  M2.f  no wide line}}}

test summary {a case prints one least line per rule and the summary} -body {
    set result [drawn m2e_space_under]
    list [llength [lines $result "wide_metal  least  *"]] [lines $result "summary *"]
} -result {11 {{summary  11 rules, 1 violation}}}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing {a missing GDS fails} -body {
    check [file join $scratch no_such.gds]
} -match glob -result {1 {wide_metal: cannot read */no_such.gds}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $scratch garbled.gds]
    files::spit $path "this is not a GDS stream\n"
    check $path
} -match glob -result {1 {wide_metal: */garbled.gds is not a GDS file*}}

test empty {a GDS without shapes fails} -body {
    drawn empty
} -match glob -result {1 {wide_metal: */empty.gds holds no shapes on Metal1 to Metal5 or TopMetal2}}

test no-metal {a GDS with Activ alone fails} -body {
    drawn no_metal
} -match glob -result {1 {wide_metal: */no_metal.gds holds no shapes on Metal1 to Metal5 or TopMetal2}}

test two-tops {a GDS with two top cells fails} -body {
    drawn two_tops
} -match glob -result {1 {wide_metal: */two_tops.gds holds 2 top cells, not one}}

test coarse-unit {a GDS whose unit makes half a width threshold no whole unit fails} -body {
    drawn coarse_unit
} -match glob -result {1 {wide_metal: */coarse_unit.gds has a database unit of 0.01 um, in which a width threshold is odd}}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
test block {the drawn block passes} -body {
    set result [check [file join $root build gds lvds_tx.gds]]
    puts [join [lines $result "wide_metal  least  *"] \n]
    list [lindex $result 0] [lines $result "summary *"]
} -result {0 {{summary  11 rules, 0 violations}}}

cleanupTests
