namespace eval hacora {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# SHARED
proc hacora::load_units {} {
    variable root
    if {![namespace exists ::units]} {
        uplevel #0 [list source [file join $root cells units.tcl]]
    }
}

# The Makefile gives PDK_ROOT its default and exports it, so Hacora refuses to
# guess one.
proc hacora::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "hacora: PDK_ROOT is not set (the Makefile sets it, /opt/pdk by default)"
    }
    return $::env(PDK_ROOT)
}

proc hacora::model_library {{folder sky130A}} {
    return [file join [pdk_root] $folder libs.tech combined sky130.lib.spice]
}

# The whole text of a file, or an error with the message given for a missing one.
proc hacora::read_text {path missing} {
    if {![file readable $path]} {
        error "hacora: $missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# NGSPICE
# Runs in the folder with the kit's compatibility mode, as the sign-off
# benches do. Fails on a non-zero exit, on any error line, on a measure that
# failed, on a netlist line that ngspice ignored and on a missing end marker,
# each with its own message. The first error line decides between a failed
# measure and any other error. ngspice drops a malformed device line with only
# a warning and simulates the rest, so such a warning is an error here.
proc hacora::ngspice {folder deck marker} {
    set path [file join $folder deck.sp]
    set log [file join $folder ngspice.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    file copy -force [file join $hacora::root benches spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp >& ngspice.log} message]
    cd $here
    if {$failed} {
        error "hacora: ngspice failed in $folder ($message), see $log"
    }
    set text [hacora::read_text $log "no ngspice log $log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*warning:.*\mignored\M} $line]} {
            error "hacora: ngspice ignored a line, '$line' in $log"
        }
        if {![regexp -nocase {^\s*(error|fatal)|\merror:|\mfailed\M} $line]} continue
        if {[regexp -nocase {^\s*(error:\s*measure|meas(ure)?)\M} $line]} {
            error "hacora: ngspice measure failed, '$line' in $log"
        }
        error "hacora: ngspice reported '$line' in $log"
    }
    if {[string first $marker $text] < 0} {
        error "hacora: ngspice stopped before '$marker' in $log"
    }
}

proc hacora::read_numbers {path count what width} {
    if {![file readable $path]} {
        error "hacora: no $what output $path"
    }
    set channel [open $path]
    set rows {}
    set number {\s*[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    set pattern "^($number)+\\s*\$"
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp $pattern $line]} {
            close $channel
            error "hacora: unparsed line [expr {[llength $rows] + 1}] in $path: '[string range $line 0 80]'"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            close $channel
            error "hacora: $path row [expr {[llength $rows] + 1}] has [llength $values] values where $width were expected"
        }
        lappend rows $values
    }
    close $channel
    if {[llength $rows] != $count} {
        error "hacora: $path has [llength $rows] rows where $count were expected"
    }
    return $rows
}

# DESIGN FILE
# Reads designs/CELL.tcl and cells/units.tcl and returns a dict with the
# cell, its ports and its rows expanded into fingers.
proc hacora::read_design {cell {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root designs]
    }
    set path [file join $folder $cell.tcl]
    if {![file readable $path]} {
        error "hacora: no design file $path"
    }
    load_units
    set scope [interp create -safe]
    try {
        if {[catch {$scope invokehidden source $path} message]} {
            error "hacora: $path: $message"
        }
        foreach name {cell ports rows} {
            if {![$scope eval [list info exists $name]]} {
                error "hacora: $path sets no '$name'"
            }
            set $name [$scope eval [list set $name]]
        }
        set mirror {}
        if {[$scope eval {info exists mirror}]} {
            set mirror [$scope eval {set mirror}]
        }
    } finally {
        interp delete $scope
    }
    if {$cell ne [file rootname [file tail $path]]} {
        error "hacora: $path names cell '$cell'"
    }

    set expanded {}
    dict for {row spec} $rows {
        lappend expanded $row [expand_row $path $row $spec]
    }
    if {[llength $mirror] % 2} {
        error "hacora: $path pairs its mirror nets unevenly"
    }
    return [dict create cell $cell ports $ports rows $expanded mirror $mirror]
}

proc hacora::expand_row {path row spec} {
    foreach key {rail sequence} {
        if {![dict exists $spec $key]} {
            error "hacora: $path row $row has no $key"
        }
    }
    set rail [dict get $spec rail]
    set sequence [dict get $spec sequence]
    set count [llength $sequence]
    if {$count < 3 || $count % 2 == 0} {
        error "hacora: $path row $row must alternate contacts and fingers, starting and ending on a contact"
    }

    set fingers {}
    set polarity ""
    for {set index 1} {$index < $count} {incr index 2} {
        set finger [lindex $sequence $index]
        set kind [lindex $finger 0]
        set left [lindex $sequence [expr {$index - 1}]]
        set right [lindex $sequence [expr {$index + 1}]]
        if {[catch {units::leaf $kind polarity} leaf_polarity]} {
            error "hacora: $path row $row: $leaf_polarity"
        }
        if {$polarity eq ""} {
            set polarity $leaf_polarity
        } elseif {$polarity ne $leaf_polarity} {
            error "hacora: $path row $row mixes nfet and pfet leaves"
        }
        set mirrored 0
        if {[units::leaf $kind role] eq "dummy"} {
            if {[llength $finger] != 1} {
                error "hacora: $path row $row gives a gate to dummy $kind"
            }
            # the tied contact faces the end of the row
            if {$left eq $rail && $index == 1} {
                set gate $left
            } elseif {$right eq $rail && $index == $count - 2} {
                set gate $right
                set mirrored 1
            } else {
                error "hacora: $path row $row has a dummy that is not at an end beside its rail"
            }
        } else {
            if {[llength $finger] != 2} {
                error "hacora: $path row $row finger '$finger' needs a leaf and a gate"
            }
            set gate [lindex $finger 1]
        }
        lappend fingers [dict create kind $kind gate $gate left $left right $right \
            mirrored $mirrored slot [expr {$index / 2}]]
    }
    return [dict create rail $rail polarity $polarity fingers $fingers sequence $sequence]
}
