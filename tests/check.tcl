namespace import ::tcl::mathfunc::abs
set failures 0
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass $name"
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}

# A script that must fail with a message matching the pattern
proc refuses_script {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check "$name ($message)" {[string match $pattern $message]}
    } else {
        check "$name (accepted)" 0
    }
}

proc near {name value expected tolerance} {
    set error [expr {$value / $expected - 1}]
    check [format "%s: %.5g against %.5g (%+.2f%%, limit %g%%)" $name $value $expected \
        [expr {100 * $error}] [expr {100 * $tolerance}]] {abs($error) <= $tolerance}
}

proc finish {} {
    if {$::failures} {
        puts "$::failures failed"
        exit 1
    }
}
