# ==============================================================================
# spec.tcl    Readers of the specification tables and design targets
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval spec {

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # --------------------------------------------------------------------------
    # Allowed values
    # --------------------------------------------------------------------------
    variable processes   {tt ff ss sf fs}
    variable passives    {typ bcs wcs}
    variable tolerances  {itail_pct vcm_mv gain_db ugf_pct pm_deg zdiff_pct}

    # Numbers with a leading zero are refused, because expr reads 010 as the
    # octal 8 and 08 as an error.
    variable number_form {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}

    # Schema kinds and the TOML types that give them
    variable kinds {
        "a number"            {integer decimal}
        "an integer"          integer
        "a string"            string
        "a boolean"           boolean
        "an array"            array
        "a table"             table
        "an array of tables"  tables
    }

    # --------------------------------------------------------------------------
    # Design targets
    # --------------------------------------------------------------------------
    variable target_paths    {limits proof}
    variable target_numbers  {ibias_ua vref_v vod_mv load_ohm pin_pf}
    variable line_numbers    {near_pf series_nh far_pf far_load_ohm}
    variable rule_numbers {
        tail_share top_share saturation_v early_v switch_triode
        sense_w_um sense_error_pct sense_error_max_pct pole_ratio
        gate_edge_ps gate_cross fanout pair_gm_id miller_unit_um zero_ratio
    }
}

# ------------------------------------------------------------------------------
# TOML subset, line by line
# ------------------------------------------------------------------------------
# Values are parsed into pairs of TOML type and content, so that the schema
# checks below can tell the string "3.3" from the number 3.3.
proc spec::syntax {message} {
    return -code error -errorcode {SPEC SYNTAX} $message
}

proc spec::skip {text index} {
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

proc spec::key {text index} {
    set rest [string range $text $index end]
    if {[regexp {^([A-Za-z0-9_-]+)[ \t]*=} $rest match name]} {
        return [list $name [expr {$index + [string length $match]}]]
    }
    if {[regexp {^=} $rest]} {
        syntax "empty key"
    }
    if {[regexp {^[A-Za-z0-9_-]+(\.[A-Za-z0-9_-]+)+[ \t]*=} $rest]} {
        syntax "dotted keys are outside the subset"
    }
    if {[string index $rest 0] in {\" '}} {
        syntax "quoted keys are outside the subset"
    }
    syntax "expected key = value"
}

proc spec::header {line} {
    if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\][ \t]*(#.*)?$} $line -> name]} {
        return [list tables $name]
    }
    if {[regexp {^\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\][ \t]*(#.*)?$} $line -> name]} {
        return [list table $name]
    }
    if {[regexp {^\[\[?[ \t]*\]} $line]} {
        syntax "empty table name"
    }
    syntax "table header outside the subset: $line"
}

proc spec::value {text index within} {
    set index [skip $text $index]
    switch -- [string index $text $index] {
        "\"" {
            return [quoted $text $index]
        }
        "'" {
            syntax "single-quoted strings are outside the subset"
        }
        "\[" {
            if {$within eq "array"} {
                syntax "nested array"
            }
            return [sequence $text $index]
        }
        "\{" {
            if {$within eq "table"} {
                syntax "nested inline table"
            }
            if {$within eq "array"} {
                syntax "inline table inside an array"
            }
            return [inline $text $index]
        }
    }
    regexp {^[^] \t,\}#[\{="']*} [string range $text $index end] token
    if {$token eq ""} {
        syntax "missing value"
    }
    return [list [scalar $token] [expr {$index + [string length $token]}]]
}

proc spec::scalar {token} {
    variable number_form
    switch -- $token {
        true  { return {boolean 1} }
        false { return {boolean 0} }
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)$} $token]} {
        return [list integer $token]
    }
    if {[regexp $number_form $token]} {
        return [list decimal $token]
    }
    if {[regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}|^[0-9]{2}:[0-9]{2}} $token]} {
        syntax "dates and times are outside the subset: $token"
    }
    if {[regexp {^[+-]?[0-9]} $token] && [string first _ $token] >= 0} {
        syntax "numbers with underscores are outside the subset: $token"
    }
    if {[regexp {^[+-]?0[xob]} $token]} {
        syntax "hex, octal and binary numbers are outside the subset: $token"
    }
    if {[regexp {^[+-]?(inf|nan)$} $token]} {
        syntax "inf and nan are outside the subset"
    }
    if {[regexp {^[+-]?0[0-9]} $token]} {
        syntax "numbers with a leading zero are outside the subset: $token"
    }
    syntax "unknown value form: $token"
}

proc spec::quoted {text index} {
    set content ""
    set length [string length $text]
    for {incr index} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list [list string $content] [incr index]]
        }
        if {$char ne "\\"} {
            append content $char
            continue
        }
        set escape [string index $text [incr index]]
        switch -- $escape {
            "\"" - "\\" { append content $escape }
            n           { append content \n }
            t           { append content \t }
            ""          { syntax "unterminated string" }
            default     { syntax "escape \\$escape is outside the subset" }
        }
    }
    syntax "unterminated string"
}

proc spec::sequence {text index} {
    set items {}
    set index [skip $text [incr index]]
    while 1 {
        switch -- [string index $text $index] {
            "\]" {
                return [list [list array $items] [incr index]]
            }
            "" - "#" {
                syntax "array not closed on its line, multi-line arrays are outside the subset"
            }
        }
        lassign [value $text $index array] item index
        lappend items $item
        set index [skip $text $index]
        set char [string index $text $index]
        if {$char eq ","} {
            set index [skip $text [incr index]]
        } elseif {$char ni {"]" "" "#"}} {
            syntax "expected , or \] after an array item"
        }
    }
}

proc spec::inline {text index} {
    set members {}
    set index [skip $text [incr index]]
    if {[string index $text $index] eq "\}"} {
        return [list {table {}} [incr index]]
    }
    while 1 {
        if {[string index $text $index] in {"" "#"}} {
            syntax "inline table not closed on its line"
        }
        lassign [key $text $index] name index
        if {[dict exists $members $name]} {
            syntax "duplicate key $name in an inline table"
        }
        lassign [value $text $index table] item index
        dict set members $name $item
        set index [skip $text $index]
        switch -- [string index $text $index] {
            "\}" {
                return [list [list table $members] [incr index]]
            }
            "," {
                set index [skip $text [incr index]]
                if {[string index $text $index] eq "\}"} {
                    syntax "trailing comma in an inline table"
                }
            }
            "" - "#" {
                syntax "inline table not closed on its line"
            }
            default {
                syntax "expected , or \} after an inline table member"
            }
        }
    }
}

# The section read since the last header, added to the top level
proc spec::store {top mode name section} {
    switch -- $mode {
        root {
            return [dict merge $top $section]
        }
        table {
            dict set top $name [list table $section]
        }
        tables {
            set tables {}
            if {[dict exists $top $name]} {
                set tables [lindex [dict get $top $name] 1]
            }
            lappend tables $section
            dict set top $name [list tables $tables]
        }
    }
    return $top
}

proc spec::parse {path} {
    set text [files::slurp $path spec]
    set top {}
    set headers {}
    set mode root
    set name ""
    set section {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        try {
            if {[string index $line 0] eq "\["} {
                lassign [header $line] next_mode next_name
                set top [store $top $mode $name $section]
                if {[dict exists $headers $next_name]} {
                    lassign [dict get $headers $next_name] first_mode first_line
                    if {$first_mode ne $next_mode} {
                        syntax "$next_name is both a table and an array of tables, first at line $first_line"
                    }
                    if {$next_mode eq "table"} {
                        syntax "table \[$next_name\] given twice, first at line $first_line"
                    }
                } elseif {[dict exists $top $next_name]} {
                    syntax "$next_name is both a key and a table"
                } else {
                    dict set headers $next_name [list $next_mode $number]
                }
                set mode $next_mode
                set name $next_name
                set section {}
                set lines {}
                continue
            }

            lassign [key $line 0] key index
            if {[dict exists $lines $key]} {
                syntax "duplicate key $key, first at line [dict get $lines $key]"
            }
            lassign [value $line $index ""] item index
            set index [skip $line $index]
            if {$index < [string length $line] && [string index $line $index] ne "#"} {
                syntax "trailing text after the value of $key: [string range $line $index end]"
            }
            dict set section $key $item
            dict set lines $key $number
        } trap {SPEC SYNTAX} {message} {
            error "spec: $path:$number: $message"
        }
    }

    set top [store $top $mode $name $section]
    if {[dict size $top] == 0} {
        error "spec: $path: holds no keys or tables"
    }
    return $top
}

proc spec::plain {item} {
    lassign $item type content
    switch -- $type {
        array {
            return [lmap element $content {plain $element}]
        }
        table {
            return [dict map {key element} $content {plain $element}]
        }
        tables {
            return [lmap table $content {dict map {key element} $table {plain $element}}]
        }
    }
    return $content
}

proc spec::toml {path} {
    return [plain [list table [parse $path]]]
}

# ------------------------------------------------------------------------------
# Schema helpers
# ------------------------------------------------------------------------------
proc spec::known {path owner entry keys} {
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "spec: $path: $owner has unknown key $key"
        }
    }
}

proc spec::typed {path owner entry key kind} {
    variable kinds
    if {![dict exists $entry $key]} {
        error "spec: $path: $owner has no $key"
    }
    set item [dict get $entry $key]
    if {[lindex $item 0] ni [dict get $kinds $kind]} {
        error "spec: $path: $owner $key is not $kind"
    }
    return $item
}

proc spec::field {path owner entry key kind} {
    return [plain [typed $path $owner $entry $key $kind]]
}

proc spec::optional {path owner entry key kind default} {
    if {![dict exists $entry $key]} {
        return $default
    }
    return [field $path $owner $entry $key $kind]
}

proc spec::choice {path owner entry key choices} {
    set value [field $path $owner $entry $key "a string"]
    if {$value ni $choices} {
        error "spec: $path: $owner $key is $value, not one of [join $choices {, }]"
    }
    return $value
}

proc spec::numbers {path owner entry key} {
    set items [lindex [typed $path $owner $entry $key "an array"] 1]
    if {[llength $items] == 0} {
        error "spec: $path: $owner $key is empty"
    }
    foreach item $items {
        if {[lindex $item 0] ni {integer decimal}} {
            error "spec: $path: $owner $key holds [plain $item], which is not a number"
        }
    }
    return [plain [list array $items]]
}

proc spec::entry_name {path owner entry taken plural} {
    set name [field $path $owner $entry name "a string"]
    if {$name eq ""} {
        error "spec: $path: $owner has an empty name"
    }
    if {$name in $taken} {
        error "spec: $path: two $plural named $name"
    }
    return $name
}

# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------
proc spec::kit_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc spec::limits {path} {
    variable processes
    variable passives

    set top [parse $path]
    known $path "the file" $top {kind kit corner spec}

    set kit [field $path "the file" $top kit "a string"]
    set kits [kit_root]
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $kit] || ![file isdirectory [file join $kits $kit]]} {
        error "spec: $path: kit $kit is not installed under $kits"
    }

    # Corners
    set corners {}
    set names {}
    set index 0
    foreach entry [lindex [typed $path "the file" $top corner "an array of tables"] 1] {
        incr index
        set name [entry_name $path "corner $index" $entry $names corners]
        lappend names $name
        set owner "corner $name"
        known $path $owner $entry {name process vdd temp res cap}
        set corner [dict create name $name \
            process [choice $path $owner $entry process $processes] \
            vdd     [field $path $owner $entry vdd "a number"] \
            temp    [field $path $owner $entry temp "a number"]]

        # A corner without res or cap takes typ, because signoff then loads
        # the kit's res_typ and cap_typ sections.
        foreach passive {res cap} {
            set value typ
            if {[dict exists $entry $passive]} {
                set value [choice $path $owner $entry $passive $passives]
            }
            dict set corner $passive $value
        }
        lappend corners $corner
    }

    # Rows
    set rows {}
    set names {}
    set index 0
    foreach entry [lindex [typed $path "the file" $top spec "an array of tables"] 1] {
        incr index
        set name [entry_name $path "row $index" $entry $names rows]
        lappend names $name
        set owner "row $name"
        known $path $owner $entry {name figure unit about stretch samples at min max}

        set figure [field $path $owner $entry figure "a string"]
        if {![regexp {^[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*$} $figure]} {
            error "spec: $path: $owner figure $figure is not of the form bench.figure"
        }
        set samples [optional $path $owner $entry samples "an integer" 0]
        if {[dict exists $entry samples] && $samples < 1} {
            error "spec: $path: $owner samples is $samples, not a count of at least 1"
        }
        set row [dict create name $name figure $figure \
            unit    [field $path $owner $entry unit "a string"] \
            about   [optional $path $owner $entry about "a string" ""] \
            stretch [optional $path $owner $entry stretch "a boolean" 0] \
            samples $samples \
            at      [optional $path $owner $entry at "a table" {}]]

        foreach bound {min max} {
            if {[dict exists $entry $bound]} {
                dict set row $bound [field $path $owner $entry $bound "a number"]
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "spec: $path: $owner has neither min nor max"
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
            error "spec: $path: $owner has min [dict get $row min] above its max [dict get $row max]"
        }
        lappend rows $row
    }

    return [dict create kit $kit corners $corners rows $rows]
}

# ------------------------------------------------------------------------------
# Proof file
# ------------------------------------------------------------------------------
proc spec::proof {path} {
    variable processes
    variable tolerances

    set top [parse $path]
    known $path "the file" $top {point tolerance}

    set points {}
    set names {}
    set index 0
    foreach entry [lindex [typed $path "the file" $top point "an array of tables"] 1] {
        incr index
        set name [entry_name $path "point $index" $entry $names points]
        lappend names $name
        set owner "point $name"
        known $path $owner $entry {name process vdd temp line}
        lappend points [dict create name $name \
            process [choice $path $owner $entry process $processes] \
            vdd     [numbers $path $owner $entry vdd] \
            temp    [numbers $path $owner $entry temp] \
            line    [numbers $path $owner $entry line]]
    }

    set table [lindex [typed $path "the file" $top tolerance "a table"] 1]
    known $path tolerance $table $tolerances
    set limits {}
    foreach key $tolerances {
        set value [field $path tolerance $table $key "a number"]
        if {$value < 0} {
            error "spec: $path: tolerance $key is $value, below zero"
        }
        dict set limits $key $value
    }

    return [dict create points $points tolerances $limits]
}

# ------------------------------------------------------------------------------
# Targets file
# ------------------------------------------------------------------------------
proc spec::numeric {value} {
    variable number_form
    return [regexp $number_form $value]
}

proc spec::pairs {path key value} {
    if {![string is list $value] || [llength $value] % 2 != 0 || [dict size $value] * 2 != [llength $value]} {
        error "spec: $path: $key is not a dict with each key once"
    }
    return $value
}

# A group of the targets that holds each of its keys once, as a positive number
proc spec::positive_group {path owner group keys} {
    known $path $owner [pairs $path $owner $group] $keys
    foreach key $keys {
        if {![dict exists $group $key]} {
            error "spec: $path: $owner has no $key"
        }
        set value [dict get $group $key]
        if {![numeric $value] || $value <= 0} {
            error "spec: $path: $owner $key = $value is not a positive number"
        }
    }
}

# The keys of a targets file as given, comments dropped
proc spec::target_body {path keys} {
    set body {}
    foreach line [split [files::slurp $path spec] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "spec: $path is not a dict of design targets"
    }
    set targets {}
    foreach {key value} $body {
        if {$key ni $keys} {
            error "spec: $path: unknown key $key"
        }
        if {[dict exists $targets $key]} {
            error "spec: $path: key $key given twice"
        }
        dict set targets $key $value
    }
    return $targets
}

# A targets file may name a base, whose keys it takes where it gives none.
# The members of its line, margin and rules replace those of the base one by
# one, so a variant holds only what it changes.
proc spec::targets {path} {
    variable root
    variable target_paths
    variable target_numbers
    variable line_numbers
    variable rule_numbers

    set keys [list {*}$target_paths {*}$target_numbers line margin rules loop_load]
    set targets [target_body $path [list base {*}$keys]]
    if {[dict exists $targets base]} {
        set base [dict get $targets base]
        if {[llength $base] != 1 || [file pathtype $base] ne "relative"} {
            error "spec: $path: base = $base is not one path relative to the project root"
        }
        set base_path [file join $root $base]
        set merged [target_body $base_path $keys]
        dict for {key value} [dict remove $targets base] {
            if {$key in {line margin rules} && [dict exists $merged $key]} {
                set value [dict merge [pairs $base_path $key [dict get $merged $key]] [pairs $path $key $value]]
            }
            dict set merged $key $value
        }
        set targets $merged
    }
    foreach key $keys {
        if {![dict exists $targets $key]} {
            error "spec: $path: no key $key"
        }
    }

    foreach key $target_paths {
        set value [dict get $targets $key]
        if {[llength $value] != 1 || [file pathtype $value] ne "relative"} {
            error "spec: $path: $key = $value is not one path relative to the project root"
        }
        dict set targets $key [file join $root $value]
    }

    foreach key $target_numbers {
        set value [dict get $targets $key]
        if {![numeric $value] || $value <= 0} {
            error "spec: $path: $key = $value is not a positive number"
        }
    }

    positive_group $path line [dict get $targets line] $line_numbers

    dict for {name value} [pairs $path margin [dict get $targets margin]] {
        if {![numeric $value] || $value < 0} {
            error "spec: $path: margin $name = $value is not a number at or above zero"
        }
    }

    positive_group $path rules [dict get $targets rules] $rule_numbers

    if {[dict get $targets loop_load] ni {terminated open}} {
        error "spec: $path: loop_load = [dict get $targets loop_load] is not terminated or open"
    }

    return $targets
}

# ------------------------------------------------------------------------------
# Targets with the tables they name
# ------------------------------------------------------------------------------
proc spec::design {path} {
    set targets [targets $path]
    set limits_path [dict get $targets limits]
    set limits [limits $limits_path]
    set proof [proof [dict get $targets proof]]

    set margins [dict get $targets margin]
    set stretch {}
    set binding {}
    foreach row [dict get $limits rows] {
        if {[dict get $row stretch]} {
            lappend stretch [dict get $row name]
        } else {
            lappend binding [dict get $row name]
        }
    }
    foreach name [dict keys $margins] {
        if {$name in $stretch} {
            error "spec: $path: margin for $name, a stretch row, which takes none"
        }
        if {$name ni $binding} {
            error "spec: $path: margin for $name, which is no row of $limits_path"
        }
    }
    foreach name $binding {
        if {![dict exists $margins $name]} {
            error "spec: $path: no margin for row $name"
        }
    }

    return [dict create targets $targets limits $limits proof $proof]
}
