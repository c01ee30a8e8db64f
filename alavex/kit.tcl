# ==============================================================================
# kit.tcl    Kit paths and ngspice set-up for runs
# ==============================================================================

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
    set path [file join [pdk_root] $name libs.tech ngspice .spiceinit]
    if {[catch {open $path r} channel]} {
        error "kit: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set text [string map [list {$PDK_ROOT} [pdk_root] {$PDK} $name] $text]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
}
