# Magic script: drc(full) on every leaf in HACORA_LEAVES (default cells/), run with HACORA_ROOT set.
# A finger leaf alone has no tap, so the latch-up and well-tap rules (LU.2,
# LU.3, nwell.4) are met only inside the guard rings; any other rule fails.
set root $::env(HACORA_ROOT)
source [file join $root cells units.tcl]
set allowed {LU.2 LU.3 nwell.4}
set folder [expr {[info exists ::env(HACORA_LEAVES)] ? $::env(HACORA_LEAVES) : [file join $root cells]}]
set failures 0
set checked 0
drc style drc(full)
foreach path [lsort [glob -nocomplain [file join $folder *.mag]]] {
    incr checked
    set leaf [file rootname [file tail $path]]
    load $path -silent
    select top cell
    drc check
    drc catchup
    set problems {}
    foreach {why boxes} [drc listall why] {
        regexp {\(([^()]+)\)\s*$} $why -> rule
        if {![info exists rule] || $rule ni $allowed || [string match guard_ring* $leaf]} {
            lappend problems "$why ([llength $boxes])"
        }
        unset -nocomplain rule
    }

    # pins and pitch
    set labels [lmap label [split [string trim [exec grep {^rlabel} $path]] \n] {lindex $label end}]
    if {[string match guard_ring* $leaf]} {
        set wanted {tap}
    } elseif {[string match dummy* $leaf]} {
        set wanted {rail sd}
    } else {
        set wanted {g sd1 sd2}
    }
    foreach pin $wanted {
        if {$pin ni $labels} {
            lappend problems "no pin $pin"
        }
    }
    if {![string match guard_ring* $leaf]} {
        set centres {}
        foreach line [split [exec grep {^rlabel metal1} $path] \n] {
            lassign $line - - x1 - x2 - - name
            if {$name in {sd1 sd2 rail sd}} {
                dict set centres $name [expr {($x1 + $x2) / 400.0}]
            }
        }
        set pins [dict values $centres]
        set span [expr {abs([lindex $pins 1] - [lindex $pins 0])}]
        if {abs($span - $units::pitch) > 1e-6} {
            lappend problems "contact centres $span um apart, pitch is $units::pitch"
        }
    }

    if {[llength $problems]} {
        puts "FAIL $leaf: [join $problems {; }]"
        incr failures
    } else {
        puts "pass $leaf"
    }
}
puts "leaves checked: $checked, failed: $failures"
if {$failures || $checked == 0} {
    exit 1
}
quit -noprompt
