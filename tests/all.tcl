# ==============================================================================
# all.tcl    Runs every tcltest suite of the project
# ==============================================================================
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
tcltest::runAllTests

# runAllTests prints the counts but always returns, so the exit code comes
# from the failures that it recorded.
exit [expr {[llength $tcltest::failFiles] > 0 || $tcltest::numTests(Failed) > 0}]
