set failures 0
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass $name"
    } else {
        puts "FAIL $name"
        incr ::failures
    }
}

proc finish {} {
    if {$::failures} {
        puts "$::failures failed"
        exit 1
    }
}
