# ==============================================================================
# layout.test    Sizes that the layout generator refuses
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases layout]
set scratch [file join $root build tests layout]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
source [file join $root alavex files.tcl]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


# The committed sizes file with each entry of a case file put in place of
# the committed one
proc overlaid {name} {
    global root cases scratch
    set overlay [dict create]
    foreach line [split [files::slurp [file join $cases $name.tcl]] \n] {
        if {![regexp {^\s*(#|$)} $line]} {
            dict set overlay [lindex $line 0] $line
        }
    }
    set lines {}
    foreach line [split [files::slurp [file join $root design lvds_tx.sizes.tcl]] \n] {
        set device [lindex [split [string trim $line]] 0]
        if {[dict exists $overlay $device]} {
            set line [dict get $overlay $device]
            dict unset overlay $device
        }
        lappend lines $line
    }
    if {[dict size $overlay] > 0} {
        error "layout.test: $name names devices that the sizes file lacks: [dict keys $overlay]"
    }
    set path [file join $scratch $name.sizes.tcl]
    files::spit $path [join $lines \n]
    return $path
}

# Magic's run of the generator on a sizes file: whether it wrote a GDS, and
# the messages of the generator and the sizes reader in Magic's output, since
# Magic exits 0 after an error in a script
proc drawn {name sizes} {
    global root scratch magicrc
    set folder [file join $scratch $name]
    file mkdir $folder
    set gds [file join $folder $name.gds]
    set ::env(ALAVEX_SIZES) $sizes
    set ::env(ALAVEX_GDS) $gds
    set status [catch {
        exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '[file join $root layout lvds_tx.tcl]' </dev/null >magic.out 2>&1"
    } message]
    unset ::env(ALAVEX_SIZES) ::env(ALAVEX_GDS)
    if {$status} {
        error "layout.test: magic failed on $name: $message"
    }
    set messages {}
    foreach line [split [files::slurp [file join $folder magic.out]] \n] {
        if {[regexp {lvds_tx: (.*)$} $line -> text] || [regexp {(sizes: .*)$} $line -> text]} {
            lappend messages $text
        }
    }
    return [list [file exists $gds] $messages]
}

proc refused {name} {
    return [drawn $name [overlaid $name]]
}

# ------------------------------------------------------------------------------
# Committed sizes
# ------------------------------------------------------------------------------
test committed {the committed sizes are drawn} -body {
    drawn committed [file join $root design lvds_tx.sizes.tcl]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Sizes that no centred array takes
# ------------------------------------------------------------------------------
test odd-ota-tail {an odd CMFB tail stops the generator} -body {
    refused odd_ota_tail
} -result {0 {{ota_tail: 3 fingers do not split into two equal halves about the tail mirror}}}

test even-mirror {an even mirror row stops the generator} -body {
    refused even_mirror
} -result {0 {{tail mirror: bias_diode 1 and tail 35 fingers make an even row of 36, which has no centre for the diode}}}

test unequal-mirror {a tail finger of another width than the diode's stops the generator} -body {
    refused unequal_mirror
} -result {0 {{tail mirror: bias_diode finger_w 10.0 um differs from tail finger_w 5.0 um, and the mirror is one array of equal fingers}}}

test single-load {one load finger a side stops the generator} -body {
    refused single_load
} -result {0 {{ota_load: 1 fingers a side do not make ABBA pairs, which need an even count of two or more}}}

# ------------------------------------------------------------------------------
# Fingers that the generator cannot contact or place
# ------------------------------------------------------------------------------
test half-micron-ota-tail {a CMFB tail finger of 0.5 um stops the generator} -body {
    refused half_micron_ota_tail
} -result {0 {{ota_tail: a finger of 0.5 um is narrower than the 0.66 um that its strips and vias need, so it cannot be contacted}}}

test narrow-ota-tail {a finger just under the least width stops the generator} -body {
    refused narrow_ota_tail
} -result {0 {{ota_tail: a finger of 0.655 um is narrower than the 0.66 um that its strips and vias need, so it cannot be contacted}}}

test least-predriver {predriver fingers of the least width are drawn} -body {
    drawn least_predriver [overlaid least_predriver]
} -result {1 {}}

test narrow-predriver {a predriver finger just under the least width stops the generator} -body {
    refused narrow_predriver
} -result {0 {{pre_ngate_n: a finger of 0.655 um is narrower than the 0.66 um that its strips and vias need, so it cannot be contacted}}}

test wide-ota-tail {a CMFB tail finger wider than the tail stops the generator} -body {
    refused wide_ota_tail
} -result {0 {{ota_tail: a finger of 10.5 um is wider than the tail's 10.0 um, so its halves cannot be centred on the mirror's row}}}

# ------------------------------------------------------------------------------
# Regions that cannot fit
# ------------------------------------------------------------------------------
test narrow-pair {a CMFB pair too narrow for its gate lines stops the generator} -body {
    refused narrow_pair
} -result {0 {{ota_pair: fingers of 4.0 um put the vcms line over the vcmfb line of the top array}}}

# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
test missing-sizes {a missing sizes file stops the generator} -body {
    drawn missing [file join $scratch no_such_sizes.tcl]
} -match glob -result {0 {{sizes: cannot read */no_such_sizes.tcl}}}

cleanupTests
