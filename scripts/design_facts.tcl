lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hacora

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/design_facts.tcl DESIGN"
    exit 2
}
set path [file normalize [lindex $argv 0]]
try {
    set design [hacora::read_design [file rootname [file tail $path]] [file dirname $path]]
} on error message {
    puts stderr $message
    exit 1
}

# MIRROR PAIRS
foreach {left right} [dict get $design mirror] {
    puts "mirror $left $right"
}

# ROWS WITH A GATE ON INP OR INN
dict for {row spec} [dict get $design rows] {
    foreach finger [dict get $spec fingers] {
        if {[dict get $finger gate] in {inp inn}} {
            puts "input $row [dict get $spec rail]"
            break
        }
    }
}
