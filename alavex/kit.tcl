# ==============================================================================
# kit.tcl    Kit paths and ngspice set-up for runs
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval kit {
    variable name ihp-sg13g2
}

proc kit::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc kit::models {} {
    variable name
    return [file join [pdk_root] $name libs.tech ngspice models]
}

# The kit's .spiceinit with one thread, in the run folder
proc kit::spiceinit {folder} {
    variable name
    set text [files::slurp [file join [pdk_root] $name libs.tech ngspice .spiceinit] kit]
    set text [string map [list {$PDK_ROOT} [pdk_root] {$PDK} $name] $text]
    files::spit [file join $folder .spiceinit] "$text\nset num_threads=1\n"
}

# ngspice in batch mode on a deck in its run folder, with all it prints in
# the log there. Returns what exec reported on a failure, or nothing.
proc kit::ngspice {folder deck log} {
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    return [expr {$failed ? $message : ""}]
}
