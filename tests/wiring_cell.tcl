lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hacora
source [file join [file dirname [info script]] check.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tests/wiring_cell.tcl cell ?netlist?"
    exit 2
}
set cell [lindex $argv 0]
set netlist [file join $hacora::root build signoff $cell netlists $cell.spice]
if {[llength $argv] == 2} {
    set netlist [file normalize [lindex $argv 1]]
}
set estimate [hacora::plan::estimate [hacora::plan::layout [hacora::read_design $cell]]]
if {[catch {hacora::wiring::compare $estimate $netlist vss} result]} {
    check "compared with the extraction ($result)" 0
    finish
}
lassign [dict get $result bound] low high
dict for {net figures} [dict get $result nets] {
    dict with figures {
        check [format "%-5s estimate %8.3f fF, extracted %8.3f fF, ratio %.3f, %s %g to %g" \
            $net $estimate $extracted $ratio $verdict $low $high] {$verdict eq "inside"}
    }
}
check "no net outside the bound ([dict get $result outside])" {![llength [dict get $result outside]]}
puts [format "worst: %s at %.3f" [dict get $result worst net] [dict get $result worst ratio]]
finish
