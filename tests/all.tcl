# ==============================================================================
# all.tcl    Runs every tcltest suite of the project
# ==============================================================================
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests returns 1 when a test failed or a test file could not be
# sourced. The counters it prints are cleared by then, so they cannot serve.
exit [tcltest::runAllTests]
