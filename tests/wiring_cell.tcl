# The floor plan's wiring estimate of each net against the extracted netlist
# that sign-off left, run after sign-off.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hacora
source [file join [file dirname [info script]] check.tcl]

set cell [lindex $argv 0]
set netlist [file join $hacora::root build signoff $cell netlists $cell.spice]
set estimate [hacora::plan::estimate [hacora::plan::layout [hacora::read_design $cell]]]
set result [hacora::wiring::compare $estimate $netlist vss]
dict for {net figures} [dict get $result nets] {
    dict with figures {
        check [format "%-5s estimate %8.3f fF, extracted %8.3f fF, ratio %.3f (bound 0.85 to 1.15)" \
            $net $estimate $extracted $ratio] {$ratio >= 0.85 && $ratio <= 1.15}
    }
}
puts [format "worst: %s at %.3f" [dict get $result worst net] [dict get $result worst ratio]]
finish
