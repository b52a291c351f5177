set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hacora

source [file join $root tests check.tcl]
proc refuses {name path pattern} {
    if {[catch {hacora::spec::read $path} message]} {
        check "$name ($message)" {[string match $pattern $message]}
    } else {
        check "$name (accepted)" 0
    }
}

# Each variant is the specification with one edit, written under build/test.
set source [file join $root build spec double_tail.json]
set channel [open $source]
set text [read $channel]
close $channel
set folder [file join $root build test spec]
file mkdir $folder
proc variant {name from to} {
    if {[string first $from $::text] < 0} {
        error "spec_test: '$from' is not in $::source"
    }
    set path [file join $::folder $name.json]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $::text]
    close $channel
    return $path
}

# THE LOCKED SPECIFICATION
set spec [hacora::spec::read $source]
check "nine rows" {[dict size [dict get $spec rows]] == 9}
check "noise limit" {[dict get $spec rows noise bound] eq "max" && [dict get $spec rows noise limit] == 0.8}
check "common mode lower limit" {[dict get $spec rows common_mode bound] eq "min"}
check "five corners" {[dict keys [dict get $spec corners]] eq {tt ss ff sf fs}}
check "kit" {[dict get $spec kit] eq "sky130"}

# REFUSALS
refuses missing_file [file join $folder nowhere.json] "*no specification *nowhere.json*"
refuses garbled [file join $root tests cases spec garbled.json] "*garbled.json is not a readable specification*"
refuses nokit [variant nokit {"kit": "sky130"} {"kit": "nokit"}] "*nokit.json names kit 'nokit', which is not on this machine"
refuses unknown_row [variant unknown_row {"name": "noise"} {"name": "noize"}] "*unknown_row.json row 'noize' is not a row of the specification"
refuses unknown_key [variant unknown_key {"name": "offset",} {"name": "offset", "colour": "red",}] "*unknown_key.json row 'offset' has an unknown key 'colour'"
refuses unknown_top_key [variant unknown_top_key {"kind": "analog",} {"kind": "analog", "owner": "x",}] "*unknown_top_key.json the specification has an unknown key 'owner'"
refuses unknown_corner_key [variant unknown_corner_key {"process": "sf",} {"process": "sf", "humidity": 1,}] "*corner 'sf' has an unknown key 'humidity'"
refuses no_figure [variant no_figure {"figure": "noise.sigma_mv",} ""] "*no_figure.json row 'noise' has no figure"
refuses no_limit [variant no_limit {"max": 0.8,} ""] "*no_limit.json row 'noise' needs exactly one limit (max or min), not 0"
refuses two_limits [variant two_limits {"max": 0.8,} {"max": 0.8, "min": 0.1,}] "*row 'noise' needs exactly one limit (max or min), not 2"
refuses string_limit [variant string_limit {"max": 0.8,} {"max": "0.8",}] "*string_limit.json row 'noise' key 'max' must be a number*"
refuses word_limit [variant word_limit {"max": 6.0,} {"max": "six",}] "*word_limit.json row 'offset' key 'max' must be a number, not 'six'"
refuses boolean_limit [variant boolean_limit {"max": 1.6,} {"max": true,}] "*row 'decision_time' key 'max' must be a number*"
refuses unknown_process [variant unknown_process {"process": "fs"} {"process": "fz"}] "*corner 'fs' has process 'fz'*"
refuses duplicate_row [variant duplicate_row {"name": "kickback"} {"name": "noise"}] "*duplicate_row.json row 'noise' appears twice"
set cut [regsub {,\s*\{\s*"name": "kickback"[^\{\}]*(\{[^\{\}]*\}[^\{\}]*)*\}} $text ""]
check "kickback row cut" {[string first kickback $cut] < 0 && [string length $cut] < [string length $text]}
set channel [open [file join $folder missing_row.json] w]
puts -nonewline $channel $cut
close $channel
refuses missing_row [file join $folder missing_row.json] "*missing_row.json has no row 'kickback'"
refuses undefined_corner [variant undefined_corner {"name": "tt",} {"name": "typical",}] "*names corner 'tt', which the specification does not define"

# PDK_ROOT
set pdk $env(PDK_ROOT)
unset env(PDK_ROOT)
refuses_script "PDK_ROOT unset" {hacora::model_library} "*PDK_ROOT is not set*"
set env(PDK_ROOT) ""
refuses_script "PDK_ROOT empty" {hacora::wiring::read_tech} "*PDK_ROOT is not set*"
set env(PDK_ROOT) $pdk
check "model library under PDK_ROOT" {[hacora::model_library] eq [file join $pdk sky130A libs.tech combined sky130.lib.spice]}

finish
