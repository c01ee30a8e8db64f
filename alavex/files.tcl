# ==============================================================================
# files.tcl    Whole-file reading and writing for every namespace
# ==============================================================================

namespace eval files {}

# The text of a file, with the caller named in the error
proc files::slurp {path {owner files}} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$owner: cannot read $path"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc files::spit {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}
