# ==============================================================================
# model.tcl    Small-signal nodal model of the CMFB loop
# ==============================================================================

namespace eval model {
    variable pi [expr {acos(-1)}]
}

# ------------------------------------------------------------------------------
# Complex numbers
# ------------------------------------------------------------------------------
# A complex number is a list of its real and imaginary parts
proc model::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc model::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# ------------------------------------------------------------------------------
# Nodal solution
# ------------------------------------------------------------------------------
# Elements, each a list:
#   g  A B siemens           conductance
#   c  A B farad             capacitance
#   l  A B henry             inductance
#   r  A B ohm               resistance
#   gm D S P N SIEMENS       current SIEMENS * (v(P) - v(N)) from node D to node S
#   v  A VOLT                node A held at VOLT by a large conductance
#   i  A AMPERE              current AMPERE into node A
# Node 0 is ground. Returns the node voltages as a dict.
proc model::solve {elements frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set nodes {}
    foreach element $elements {
        set last [dict get {g 2 c 2 l 2 r 2 gm 4 v 1 i 1} [lindex $element 0]]
        foreach node [lrange $element 1 $last] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set size [llength $nodes]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set zero {0.0 0.0}
    set matrix [lrepeat $size [lrepeat $size $zero]]
    set rhs [lrepeat $size $zero]

    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c - l - r {
                lassign $element - a b value
                switch -- $kind {
                    g {set y [list $value 0.0]}
                    r {set y [list [expr {1.0 / $value}] 0.0]}
                    c {set y [list 0.0 [expr {$omega * $value}]]}
                    l {set y [list 0.0 [expr {-1.0 / ($omega * $value)}]]}
                }
                foreach {p q sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$p eq "0" || $q eq "0"} {
                        continue
                    }
                    set i [dict get $index $p]
                    set j [dict get $index $q]
                    set term [expr {$sign > 0 ? $y : [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]}]
                    lset matrix $i $j [add [lindex $matrix $i $j] $term]
                }
            }
            gm {
                lassign $element - d s p n value
                foreach {row column sign} [list $d $p 1 $d $n -1 $s $p -1 $s $n 1] {
                    if {$row eq "0" || $column eq "0"} {
                        continue
                    }
                    set i [dict get $index $row]
                    set j [dict get $index $column]
                    lset matrix $i $j [add [lindex $matrix $i $j] [list [expr {$sign * $value}] 0.0]]
                }
            }
            v {
                lassign $element - a volt
                set i [dict get $index $a]
                set large 1e9
                lset matrix $i $i [add [lindex $matrix $i $i] [list $large 0.0]]
                lset rhs $i [add [lindex $rhs $i] [list [expr {$large * $volt}] 0.0]]
            }
            i {
                lassign $element - a ampere
                set i [dict get $index $a]
                lset rhs $i [add [lindex $rhs $i] [list $ampere 0.0]]
            }
            default {
                error "model: unknown element $kind"
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set best [magnitude [lindex $matrix $k $k]]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set m [magnitude [lindex $matrix $i $k]]
            if {$m > $best} {
                set best $m
                set pivot $i
            }
        }
        if {$best == 0.0} {
            error "model: the network has a floating node at [format %g $frequency] Hz"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [divide [lindex $matrix $i $k] $diagonal]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [subtract [lindex $matrix $i $j] [multiply $factor [lindex $matrix $k $j]]]
            }
            lset rhs $i [subtract [lindex $rhs $i] [multiply $factor [lindex $rhs $k]]]
        }
    }
    set solution [lrepeat $size $zero]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [subtract $sum [multiply [lindex $matrix $i $j] [lindex $solution $j]]]
        }
        lset solution $i [divide $sum [lindex $matrix $i $i]]
    }
    set voltages [dict create]
    foreach node $nodes {
        dict set voltages $node [lindex $solution [dict get $index $node]]
    }
    return $voltages
}
