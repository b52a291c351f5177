# Pins and pitch of every leaf in the folder given (default cells/). DRC is
# left to sign-off, which judges each leaf as tiled in the cell.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells units.tcl]
set folder [expr {$argc ? [lindex $argv 0] : [file join $root cells]}]

# LABELS
# name -> {layer centre_x}, from the rlabel lines of a .mag, with the centre
# in um where the leaf is at magscale 1 2 and empty otherwise
proc read_labels {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale [regexp -line {^magscale 1 2$} $text]
    set labels {}
    foreach line [split $text \n] {
        if {![string match rlabel* $line]} continue
        if {[llength $line] != 8 || ![string is integer -strict [lindex $line 2]] ||
                ![string is integer -strict [lindex $line 4]]} {
            error "unparsed label line '$line'"
        }
        lassign $line - layer x1 - x2 - - name
        dict set labels $name [list $layer [expr {$scale ? ($x1 + $x2) / 400.0 : ""}]]
    }
    return $labels
}

# LEAVES
set failures 0
set checked 0
foreach path [lsort [glob -nocomplain [file join $folder *.mag]]] {
    incr checked
    set leaf [file rootname [file tail $path]]
    if {[catch {read_labels $path} labels]} {
        puts "FAIL $leaf: $labels"
        incr failures
        continue
    }
    if {[string match guard_ring* $leaf]} {
        set wanted {tap}
    } elseif {[string match dummy* $leaf]} {
        set wanted {rail sd}
    } else {
        set wanted {g sd1 sd2}
    }
    set problems {}
    foreach pin $wanted {
        if {![dict exists $labels $pin]} {
            lappend problems "no pin $pin"
        }
    }

    # the two contact columns one pitch apart
    if {![string match guard_ring* $leaf]} {
        set centres {}
        foreach pin [lrange $wanted end-1 end] {
            if {[dict exists $labels $pin] && [lindex [dict get $labels $pin] 0] eq "metal1"} {
                lappend centres [lindex [dict get $labels $pin] 1]
            }
        }
        if {"" in $centres} {
            lappend problems "not at magscale 1 2"
        } elseif {[llength $centres] != 2} {
            lappend problems "no two contact pins on metal1"
        } else {
            set span [expr {abs([lindex $centres 1] - [lindex $centres 0])}]
            if {abs($span - $units::pitch) > 1e-6} {
                lappend problems [format "contact centres %.3f um apart, pitch is %s" $span $units::pitch]
            }
        }
    }

    if {[llength $problems]} {
        puts "FAIL $leaf: [join $problems {, }]"
        incr failures
    } else {
        puts "pass $leaf"
    }
}
puts "leaves checked: $checked, failed: $failures"
if {$failures || $checked == 0} {
    exit 1
}
