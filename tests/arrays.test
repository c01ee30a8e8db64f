# ==============================================================================
# arrays.test    Rules that the arrays and the layout put on sizes
# ==============================================================================
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root alavex sizes.tcl]

set committed [sizes::read [file join $root design lvds_tx.sizes.tcl]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# The committed sizes with one field of one entry changed
proc changed {device field value} {
    set table $::committed
    return [dict set table $device $field $value]
}

proc faults {table} {
    return [join [sizes::arrays $table] "; "]
}

# ------------------------------------------------------------------------------
# Committed sizes
# ------------------------------------------------------------------------------
test committed {the committed sizes file admits every array} -body {
    sizes::arrays $committed
} -result {}

# ------------------------------------------------------------------------------
# Cases just past each rule
# ------------------------------------------------------------------------------
test odd-ota-tail {an odd ota_tail has no two equal halves} -body {
    faults [changed ota_tail fingers [expr {[dict get $committed ota_tail fingers] + 1}]]
} -match glob -result "ota_tail: * fingers do not split into two equal halves about the tail mirror"

test single-ota-tail {one ota_tail finger has no two halves} -body {
    faults [changed ota_tail fingers 1]
} -match glob -result "ota_tail: 1 fingers do not split*"

test single-load {one load finger a side makes no ABBA pair} -body {
    faults [changed ota_load fingers 1]
} -match glob -result "ota_load: 1 fingers a side do not make ABBA pairs*"

test odd-load {three load fingers a side make no ABBA pairs} -body {
    faults [changed ota_load fingers 3]
} -match glob -result "ota_load: 3 fingers a side*"

test odd-pair {three pair fingers a side make no ABBA pairs} -body {
    faults [changed ota_pair fingers 3]
} -match glob -result "ota_pair: 3 fingers a side*"

test even-mirror {an even one-row mirror has no centre for the diode} -body {
    faults [changed tail fingers [expr {[dict get $committed tail fingers] - 1}]]
} -match glob -result "tail mirror: bias_diode 1 and tail * fingers make an even row of *, which has no centre for the diode"

test even-diode {two diode fingers with an odd tail centre in one row} -body {
    set table [changed bias_diode fingers 2]
    faults [dict set table tail fingers [expr {[dict get $committed tail fingers] + 1}]]
} -result {}

test unequal-mirror {a tail finger narrower than the diode's breaks the equal array} -body {
    faults [changed tail finger_w 5.0]
} -match glob -result "tail mirror: bias_diode finger_w 10.0 um differs from tail finger_w 5.0 um*"

test ota-tail-length {an ota_tail of another length than the diode fails} -body {
    faults [changed ota_tail l 1.0]
} -match glob -result "ota_tail: l 1.0 um differs from the l * um of bias_diode, which it mirrors"

test two-faults {two broken groups are both named, in the order of the groups} -body {
    set table [changed ota_load fingers 1]
    set table [dict set table ota_tail fingers 3]
    lmap message [sizes::arrays $table] {lindex [split $message :] 0}
} -result {ota_tail ota_load}

# ------------------------------------------------------------------------------
# Whole drawing rule
# ------------------------------------------------------------------------------
test drawable-committed {the committed sizes pass every rule of the layout} -body {
    sizes::drawable $committed
} -result {}

test drawable-least-finger {a predriver finger at the least width passes and one 5 nm under fails} -body {
    list [sizes::drawable [changed pre_ngate_n finger_w 0.66]] [sizes::drawable [changed pre_ngate_n finger_w 0.655]]
} -result {{} {{pre_ngate_n: a finger of 0.655 um is narrower than the 0.66 um that its strips and vias need, so it cannot be contacted}}}

test drawable-wide-ota-tail {an ota_tail finger wider than the tail's fails} -body {
    sizes::drawable [changed ota_tail finger_w 10.5]
} -result {{ota_tail: a finger of 10.5 um is wider than the tail's 10.0 um, so its halves cannot be centred on the mirror's row}}

test drawable-arrays {the array rules are part of the drawing rule} -body {
    lmap message [sizes::drawable [changed ota_load fingers 1]] {lindex [split $message :] 0}
} -result {ota_load}

# ------------------------------------------------------------------------------
# Next admitted count
# ------------------------------------------------------------------------------
test centred-mirror {an even row takes one more tail finger, an odd one stays} -body {
    list [sizes::centred mirror 35 1] [sizes::centred mirror 36 1] [sizes::centred mirror 36 2]
} -result {36 36 37}

test centred-pairs {pairs and halves take the next even count of two or more} -body {
    list [sizes::centred pairs 1] [sizes::centred pairs 2] [sizes::centred pairs 3] \
        [sizes::centred halves 1] [sizes::centred halves 4]
} -result {2 2 4 2 4}

test unknown-group {a group that no array draws fails} -body {
    sizes::admits quad 4
} -returnCodes error -result "sizes: no matched group of kind quad"

cleanupTests
