namespace eval hacora::spec {
    variable top_keys {kind kit corner spec}
    variable corner_keys {name process vdd temp res cap}
    variable row_keys {name figure max min unit about at corners reason samples statistic stretch}
    variable condition_keys {vicm vid fclk cload rsource}
    variable rows {noise offset decision_time energy common_mode area noise_stretch clock_500mhz kickback}
    variable processes {tt ss ff sf fs}
    variable kits {sky130 sky130A}   ;# kit name and its folder under PDK_ROOT
}

# READER
# Reads build/spec/CELL.json and returns a dict with kind, kit, corners
# (name -> corner) and rows (name -> row). Every refusal names the file.
proc hacora::spec::read {path} {
    variable top_keys
    variable row_keys
    variable rows

    set text [hacora::read_text $path "no specification $path (make spec writes it from signoff/CELL.limits.toml)"]
    package require huddle
    package require huddle::json
    if {[catch {::huddle::json2huddle $text} typed]
        || [catch {::huddle get_stripped $typed} data] || [catch {dict size $data}]} {
        error "hacora: $path is not a readable specification (garbled JSON)"
    }

    known_keys $path "the specification" $data $top_keys
    foreach key {kind kit corner spec} {
        if {![dict exists $data $key]} {
            error "hacora: $path has no '$key'"
        }
    }
    set kit [dict get $data kit]
    check_kit $path $kit

    set corners [dict create]
    foreach corner [dict get $data corner] {
        set corner [read_corner $path $corner]
        dict set corners [dict get $corner name] $corner
    }
    if {[dict size $corners] == 0} {
        error "hacora: $path names no corner"
    }

    set result [dict create]
    set index -1
    foreach row [dict get $data spec] {
        incr index
        if {[catch {dict size $row}] || ![dict exists $row name]} {
            error "hacora: $path has a row without a name"
        }
        set name [dict get $row name]
        if {$name ni $rows} {
            error "hacora: $path row '$name' is not a row of the specification"
        }
        if {[dict exists $result $name]} {
            error "hacora: $path row '$name' appears twice"
        }
        known_keys $path "row '$name'" $row $row_keys
        dict set result $name [read_row $path $name $row $corners]
        foreach key {max min} {
            if {[dict exists $row $key]} {
                set type [::huddle type $typed spec $index $key]
                if {$type ne "number"} {
                    error "hacora: $path row '$name' key '$key' must be a number, not a $type"
                }
            }
        }
    }
    foreach name $rows {
        if {![dict exists $result $name]} {
            error "hacora: $path has no row '$name'"
        }
    }
    return [dict create path $path kind [dict get $data kind] kit $kit corners $corners rows $result]
}

proc hacora::spec::known_keys {path what data allowed} {
    foreach key [dict keys $data] {
        if {$key ni $allowed} {
            error "hacora: $path $what has an unknown key '$key'"
        }
    }
}

proc hacora::spec::check_kit {path kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "hacora: $path names kit '$kit', which is not on this machine"
    }
    set library [hacora::model_library [dict get $kits $kit]]
    if {![file readable $library]} {
        error "hacora: $path names kit '$kit', but $library is not on this machine"
    }
}

proc hacora::spec::read_corner {path corner} {
    variable corner_keys
    variable processes
    if {[catch {dict size $corner}] || ![dict exists $corner name]} {
        error "hacora: $path has a corner without a name"
    }
    set name [dict get $corner name]
    known_keys $path "corner '$name'" $corner $corner_keys
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "hacora: $path corner '$name' has no '$key'"
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "hacora: $path corner '$name' has process '[dict get $corner process]', not one of $processes"
    }
    foreach key {vdd temp} {
        number $path "corner '$name'" $key [dict get $corner $key]
    }
    return $corner
}

proc hacora::spec::read_row {path name row corners} {
    variable condition_keys
    if {![dict exists $row figure]} {
        error "hacora: $path row '$name' has no figure"
    }
    set limits [lmap key {max min} {expr {[dict exists $row $key] ? $key : [continue]}}]
    if {[llength $limits] != 1} {
        error "hacora: $path row '$name' needs exactly one limit (max or min), not [llength $limits]"
    }
    set bound [lindex $limits 0]
    set limit [number $path "row '$name'" $bound [dict get $row $bound]]

    set stretch 0
    if {[dict exists $row stretch]} {
        set stretch [dict get $row stretch]
        if {$stretch ni {true false}} {
            error "hacora: $path row '$name' key 'stretch' must be true or false, not '$stretch'"
        }
        set stretch [expr {$stretch eq "true"}]
    }
    if {[dict exists $row samples]} {
        set samples [dict get $row samples]
        if {![string is integer -strict $samples] || $samples < 2} {
            error "hacora: $path row '$name' key 'samples' must be a whole number of at least 2, not '$samples'"
        }
    }
    set at [dict create]
    if {[dict exists $row at]} {
        set at [dict get $row at]
        if {[catch {dict size $at}]} {
            error "hacora: $path row '$name' key 'at' is not a table"
        }
        known_keys $path "row '$name' conditions" $at $condition_keys
        if {[dict exists $at vicm]} {
            foreach value [dict get $at vicm] {
                number $path "row '$name'" vicm $value
            }
        }
    }
    set row_corners [dict keys $corners]
    if {[dict exists $row corners]} {
        set row_corners [dict get $row corners]
        foreach corner $row_corners {
            if {![dict exists $corners $corner]} {
                error "hacora: $path row '$name' names corner '$corner', which the specification does not define"
            }
        }
    }
    return [dict create figure [dict get $row figure] bound $bound limit $limit \
        stretch $stretch at $at corners $row_corners \
        unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]]
}

# The stripped data gives a quoted number and a number alike, so the limits are
# also checked against huddle's types in hacora::spec::read.
proc hacora::spec::number {path what key value} {
    if {![string is double -strict $value]} {
        error "hacora: $path $what key '$key' must be a number, not '$value'"
    }
    return $value
}
