set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hacora

source [file join $root tests check.tcl]

set cases [file join $root tests cases ngspice]
set work [file join $root build test ngspice]
file delete -force $work
file mkdir $work

proc run_deck {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    hacora::ngspice $folder [hacora::read_text [file join $::cases $name.sp] "no case $name.sp"] "deck done"
    return $folder
}

# GOOD DECK
# A divider of two equal resistors halves each point of the sweep.
set folder [run_deck good]
set sweep [file join $folder sweep.txt]
set rows [hacora::read_numbers $sweep 5 "sweep" 2]
check "good deck: 5 rows of 2 values" {[llength $rows] == 5 && [llength [lindex $rows 0]] == 2}
set k 0
foreach row $rows {
    lassign $row swept half
    set expected [expr {0.25 * $k}]
    check "good deck row $k: $swept V gives $half V" {abs($swept - $expected) < 1e-9 && abs($half - $expected / 2) < 1e-9}
    incr k
}

# REFUSED DECKS
# Each refusal is matched by its whole message, so that one kind of failure
# cannot pass for another.
set log "*[file separator]ngspice.log"
refuses_script "failed measure" {run_deck failed_measure} \
    "hacora: ngspice measure failed, 'Error: measure  rise  when(WHEN) : out of interval' in $log"
refuses_script "error line" {run_deck syntax_error} \
    "hacora: ngspice reported 'Error: RHS \"v(a) \\* \\* 2\" invalid' in $log"
refuses_script "no end marker" {run_deck no_marker} \
    "hacora: ngspice stopped before 'deck done' in $log"
refuses_script "ignored line" {run_deck ignored_line} \
    "hacora: ngspice ignored a line, 'Warning: 'r2 b 0' is not a valid resistor instance line, ignored!' in $log"
refuses_script "non-zero exit" {run_deck unknown_subcircuit} \
    "hacora: ngspice failed in *unknown_subcircuit (child process exited abnormally), see $log"

# NUMBER FILES
# A garbled line and too few rows are refused in tests/noise_test.tcl, through
# the decision reader.
refuses_script "one value too few in a row" {hacora::read_numbers $sweep 5 "sweep" 3} \
    "hacora: $sweep row 1 has 2 values where 3 were expected"
refuses_script "one value too many in a row" {hacora::read_numbers $sweep 5 "sweep" 1} \
    "hacora: $sweep row 1 has 2 values where 1 were expected"
refuses_script "one row too many" {hacora::read_numbers $sweep 4 "sweep" 2} \
    "hacora: $sweep has 5 rows where 4 were expected"
set missing [file join $work missing sweep.txt]
refuses_script "missing file" {hacora::read_numbers $missing 5 "sweep" 2} \
    "hacora: no sweep output $missing"

finish
