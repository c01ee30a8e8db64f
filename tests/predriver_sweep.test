# ==============================================================================
# predriver_sweep.test    Sets and verdicts of the predriver sweep
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set scratch  [file join $root build tests predriver_sweep]
set fixtures [file join $root tests fixtures predriver_sweep]
source [file join $root checks predriver_sweep.tcl]
file delete -force $scratch
file mkdir $scratch

set committed [files::slurp [file join $root design lvds_tx.sizes.tcl]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# A set's folder as the make target leaves it: each step's exit status, the
# sizes and the sign-off report, where given
proc folder {name args} {
    global scratch committed fixtures
    set options [dict merge [dict create sizes 0 views 0 checks 0 report clean_report.json \
        sizes_text $committed sizes_out ""] $args]
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    foreach step {sizes views checks} {
        if {[dict get $options $step] ne "none"} {
            files::spit [file join $path $step.status] "[dict get $options $step]\n"
        }
    }
    files::spit [file join $path sizes.out] [dict get $options sizes_out]
    files::spit [file join $path lvds_tx.sizes.tcl] [dict get $options sizes_text]
    if {[dict get $options report] ne "none"} {
        file copy [file join $fixtures [dict get $options report]] [file join $path report.json]
    }
    return $path
}

proc verdict {path} {
    set row [predriver_sweep::judge $path]
    return [list [dict get $row engine] [dict get $row smallest] [dict get $row drc] [dict get $row lvs] \
        [dict get $row checks] [dict get $row area] [dict get $row passed]]
}

# The sizes text with the finger width of one entry changed
proc with_width {text device width} {
    return [regsub -line "^($device\\s.*finger_w )\\S+" $text "\\1$width"]
}

proc list_file {name text} {
    global scratch
    set path [file join $scratch $name.tcl]
    files::spit $path $text
    return $path
}

# ------------------------------------------------------------------------------
# Verdicts of one set
# ------------------------------------------------------------------------------
test clean {a set drawn clean passes with its smallest finger and area} -body {
    verdict [folder clean]
} -result {sized {pre_ngate_n 1 x 2.0 um} pass pass pass 13126 1}

test refused-device {a set that the engine refuses naming a predriver device passes} -body {
    set path [folder refused sizes 1 sizes_out "tables ok\nengine: pre_ngate_n: the crossing at fs_hot needs\
        sg13_hv_nmos of at most 0.860 um, under the narrowest drawable width of 0.86 um\n"]
    set row [predriver_sweep::judge $path]
    list [dict get $row engine] [dict get $row passed] [dict get $row note]
} -result {{refused, pre_ngate_n} 1 {pre_ngate_n: the crossing at fs_hot needs sg13_hv_nmos of at most 0.860 um, under the narrowest drawable width of 0.86 um}}

test refused-other {a refusal that names no predriver device fails} -body {
    verdict [folder refused_tail sizes 1 sizes_out "engine: tail: no characterised finger width fits\n"]
} -result {{refused, tail} - - - - - 0}

test refused-silent {an engine failure without its own message cannot be judged} -body {
    outcome {predriver_sweep::judge [folder silent sizes 1 sizes_out "make: *** Error 1\n"]}
} -result {predriver_sweep: the engine failed without a message of its own}

test layout-refused {sizes that the engine gave and the layout refused fail} -body {
    set row [predriver_sweep::judge [folder layout_refused views 2 report none]]
    list [dict get $row passed] [dict get $row note]
} -result {0 {the layout refused the sizes that the engine gave}}

test checks-failed {a failed own check fails the set} -body {
    verdict [folder checks_failed checks 1]
} -result {sized {pre_ngate_n 1 x 2.0 um} pass pass fail 13126 0}

test drc-failed {a DRC failure in the report fails the set} -body {
    verdict [folder drc_failed report drc_fail_report.json]
} -result {sized {pre_ngate_n 1 x 2.0 um} fail pass pass 12713 0}

# ------------------------------------------------------------------------------
# Smallest finger
# ------------------------------------------------------------------------------
test smallest-both-orders {the narrower of two unequal fingers wins in either order of the list} -body {
    set first [with_width [with_width $committed pre_first_n 0.86] pre_ngate_n 1.0]
    set last [with_width [with_width $committed pre_first_n 1.5] pre_ngate_n 1.0]
    list [lindex [verdict [folder first sizes_text $first]] 1] [lindex [verdict [folder last sizes_text $last]] 1]
} -result {{pre_first_n 1 x 0.86 um} {pre_ngate_n 1 x 1.0 um}}

test smallest-tie {of two equal fingers the first device of the list wins} -body {
    predriver_sweep::smallest [dict create \
        pre_first_n {finger_w 1.0 fingers 2} pre_first_p {finger_w 5.0 fingers 1} \
        pre_pgate_n {finger_w 5.0 fingers 1} pre_pgate_p {finger_w 5.0 fingers 1} \
        pre_ngate_n {finger_w 1.0 fingers 1} pre_ngate_p {finger_w 5.0 fingers 1}]
} -result {pre_first_n 1.0 2}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing-report {a drawn set without its sign-off report fails} -body {
    outcome {predriver_sweep::judge [folder no_report report none]}
} -match glob -result {predriver_sweep: cannot read */no_report/report.json}

test garbled-report {a report that is no JSON fails} -body {
    set path [folder garbled_report]
    files::spit [file join $path report.json] "\{\"checks\": \{\"drc\": "
    outcome {predriver_sweep::judge $path}
} -match glob -result {predriver_sweep: */garbled_report/report.json is no JSON: *}

test report-without-lvs {a report without the LVS check fails} -body {
    set path [folder no_lvs]
    set text [files::slurp [file join $path report.json]]
    files::spit [file join $path report.json] [string map {"\"lvs\":" "\"lvs_other\":"} $text]
    outcome {predriver_sweep::judge $path}
} -result {predriver_sweep: the sign-off report has no lvs check}

test report-not-run {a check that the report gives neither pass nor fail cannot be judged} -body {
    set path [folder drc_skipped]
    set text [files::slurp [file join $path report.json]]
    files::spit [file join $path report.json] [regsub {"drc": \{\s*"status": "pass"} $text "\"drc\": \{\"status\": \"skip\""]
    outcome {predriver_sweep::judge $path}
} -result {predriver_sweep: the sign-off report gives drc as skip}

test missing-status {a step without its status file fails} -body {
    outcome {predriver_sweep::judge [folder no_checks_status checks none]}
} -match glob -result {predriver_sweep: cannot read */no_checks_status/checks.status}

test garbled-status {a status file without a number fails} -body {
    outcome {predriver_sweep::judge [folder garbled_status views "passed"]}
} -match glob -result {predriver_sweep: */garbled_status/views.status holds no exit status}

# ------------------------------------------------------------------------------
# List of sets
# ------------------------------------------------------------------------------
test committed-list {the sweep's list reads as twenty sets with the committed rules first} -body {
    set sets [predriver_sweep::sets [file join $root tests cases predriver sweep.tcl]]
    list [dict size $sets] [lindex [dict keys $sets] 0] [dict get $sets nominal]
} -result {20 nominal {gate_edge_ps 150 gate_cross 0.3 fanout 4}}

test list-garbled {a line of the list without three rules fails} -body {
    outcome {predriver_sweep::sets [list_file short "# sets\nnominal 150 0.3\n"]}
} -match glob -result {predriver_sweep: */short.tcl line 2 is not a name and three rules}

test list-not-number {a rule that is not a positive number fails} -body {
    outcome {predriver_sweep::sets [list_file word "nominal 150 high 4\n"]}
} -match glob -result {predriver_sweep: */word.tcl line 1 gives gate_cross = high, not a positive number}

test list-twice {a name given twice fails} -body {
    outcome {predriver_sweep::sets [list_file twice "nominal 150 0.3 4\nnominal 100 0.3 4\n"]}
} -match glob -result {predriver_sweep: */twice.tcl names nominal twice}

test list-empty {a list without a set fails} -body {
    outcome {predriver_sweep::sets [list_file empty "# nothing\n"]}
} -match glob -result {predriver_sweep: */empty.tcl holds no set}

test list-missing {a missing list fails} -body {
    outcome {predriver_sweep::sets [file join $scratch no_such_list.tcl]}
} -match glob -result {predriver_sweep: cannot read *no_such_list.tcl}

test targets-unknown {the targets of a set that the list lacks fail} -body {
    outcome {predriver_sweep::targets [dict create nominal {gate_edge_ps 150 gate_cross 0.3 fanout 4}] edge_999}
} -result {predriver_sweep: no set named edge_999}

# ------------------------------------------------------------------------------
# Table and exit status
# ------------------------------------------------------------------------------
test table-exit {the table exits 0 when every set passes and 1 when one fails} -body {
    set list [list_file two "good 150 0.3 4\nbad 150 0.3 4\n"]
    set sweep [file join $scratch table_sweep]
    file mkdir $sweep
    file rename [folder good] [file join $sweep good]
    file rename [folder bad checks 1] [file join $sweep bad]
    set failed [catch {exec tclsh [file join $root checks predriver_sweep.tcl] table $list $sweep} output]
    file delete -force [file join $sweep bad]
    file rename [folder bad] [file join $sweep bad]
    set passed [catch {exec tclsh [file join $root checks predriver_sweep.tcl] table $list $sweep} clean]
    list $failed [string match "*1 sets drawn clean or refused by the engine with a predriver device named, 1 not: bad*" $output] \
        $passed [string match "*2 sets drawn clean*, 0 not: " $clean]
} -result {1 1 0 1}

cleanupTests
