# Magic entry: magic -dnull -noconsole -rcfile SKY130A.magicrc bin/layout.tcl, with HACORA_CELL set.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells units.tcl]
source [file join $root hacora design.tcl]
source [file join $root hacora plan.tcl]
source [file join $root hacora layout.tcl]
if {[catch {
    set size [hacora::layout::build $::env(HACORA_CELL) $root]
    puts "layout: $::env(HACORA_CELL) [dict get $size width] x [dict get $size height] um"
} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
