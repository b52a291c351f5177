namespace eval hacora::noise {
    variable level_count 15
    variable level_span 2.5         ;# levels cover plus and minus this many predicted sigmas
    variable least_decisions 900
}

# NUMBERS
proc hacora::noise::erfc {x} {
    # Chebyshev fit with fractional error below 1.2e-7 everywhere.
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set r [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? $r : 2.0 - $r}]
}

proc hacora::noise::lower_tail {z} {
    return [expr {0.5 * [erfc [expr {-$z / sqrt(2.0)}]]}]
}

proc hacora::noise::upper_tail {z} {
    return [expr {0.5 * [erfc [expr {$z / sqrt(2.0)}]]}]
}

proc hacora::noise::density {z} {
    return [expr {exp(-0.5 * $z * $z) / sqrt(2.0 * acos(-1))}]
}

proc hacora::noise::solve3 {matrix vector} {
    set m [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $m $row $column]) > abs([lindex $m $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $m $pivot $column]) < 1e-300} {
            error "hacora: singular information matrix in the probit fit"
        }
        set swap [lindex $m $column]
        lset m $column [lindex $m $pivot]
        lset m $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $m $row $column] / [lindex $m $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset m $row $k [expr {[lindex $m $row $k] - $factor * [lindex $m $column $k]}]
            }
        }
    }
    return [lmap row $m k {0 1 2} {expr {[lindex $row 3] / [lindex $row $k]}}]
}

# COUNTS
# One line per level and history: level in mV, the decision before (1 high,
# 0 low), the high decisions and all decisions at that level.
proc hacora::noise::read_counts {path} {
    set text [hacora::read_text $path "no count file $path"]
    set counts {}
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp "^\\s*($number)\\s+(\[01\])\\s+(\[0-9\]+)\\s+(\[0-9\]+)\\s*\$" $line -> level - - after high total]} {
            error "hacora: unparsed line $line_number in $path: '$line'"
        }
        if {$high > $total || $total == 0} {
            error "hacora: line $line_number in $path counts $high high of $total"
        }
        lappend counts [list $level $after $high $total]
    }
    return $counts
}

proc hacora::noise::write_counts {path counts} {
    set channel [open $path w]
    puts $channel "# level_mv after_high high total"
    foreach entry $counts {
        puts $channel [join $entry " "]
    }
    close $channel
}

# Counts from a list of levels and the decisions made there. The first
# decision has no decision before it and is not counted.
proc hacora::noise::tally {levels decisions} {
    if {[llength $levels] != [llength $decisions]} {
        error "hacora: [llength $levels] levels for [llength $decisions] decisions"
    }
    set table [dict create]
    set before [lindex $decisions 0]
    foreach level [lrange $levels 1 end] decision [lrange $decisions 1 end] {
        set key [list $level $before]
        dict incr table "$key high" $decision
        dict incr table "$key total"
        set before $decision
    }
    set counts {}
    foreach key [lsort -unique [lmap name [dict keys $table] {lrange $name 0 1}]] {
        lassign $key level after
        lappend counts [list $level $after [dict get $table "$key high"] [dict get $table "$key total"]]
    }
    return [lsort -real -index 0 $counts]
}

proc hacora::noise::counted {counts} {
    variable least_decisions
    set counted 0
    foreach entry $counts {
        incr counted [lindex $entry 3]
    }
    if {$counted < $least_decisions} {
        error "hacora: $counted counted decisions, fewer than $least_decisions"
    }
    return $counted
}

# PROBIT FIT
# One sigma and two means, the switching points after a high and after a low
# decision, fitted by Fisher scoring on P(high) = Phi((level - mean) / sigma).
proc hacora::noise::fit {counts {limit 100}} {
    set levels [lsort -unique -real [lmap entry $counts {lindex $entry 0}]]
    if {[llength $levels] < 5} {
        error "hacora: the probit fit needs at least 5 levels, got [llength $levels]"
    }
    foreach after {0 1} {
        set high 0
        set total 0
        foreach entry $counts {
            if {[lindex $entry 1] == $after} {
                incr high [lindex $entry 2]
                incr total [lindex $entry 3]
            }
        }
        set name [expr {$after ? "a high" : "a low"}]
        if {$total == 0} {
            error "hacora: no decision follows $name decision"
        }
        if {$high == 0 || $high == $total} {
            error "hacora: every decision after $name decision is [expr {$high ? "high" : "low"}]"
        }
    }

    set span [expr {[lindex $levels end] - [lindex $levels 0]}]
    set theta [list [expr {4.0 / $span}] 0.0 0.0]
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        lassign $theta a b_high b_low
        set score {0.0 0.0 0.0}
        set information {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
        foreach entry $counts {
            lassign $entry level after high total
            set eta [expr {$a * $level + ($after ? $b_high : $b_low)}]
            set p [lower_tail $eta]
            set q [upper_tail $eta]
            set phi [density $eta]
            if {$p * $q <= 0.0} continue
            set s [expr {($high - $total * $p) * $phi / ($p * $q)}]
            set w [expr {$total * $phi * $phi / ($p * $q)}]
            set z [list $level [expr {$after ? 1.0 : 0.0}] [expr {$after ? 0.0 : 1.0}]]
            for {set i 0} {$i < 3} {incr i} {
                lset score $i [expr {[lindex $score $i] + $s * [lindex $z $i]}]
                for {set j 0} {$j < 3} {incr j} {
                    lset information $i $j [expr {[lindex $information $i $j] + $w * [lindex $z $i] * [lindex $z $j]}]
                }
            }
        }
        if {[catch {solve3 $information $score} delta]} {
            error "hacora: the probit fit does not converge ($delta)"
        }
        set theta [lmap value $theta change $delta {expr {$value + $change}}]
        if {[lindex $theta 0] <= 0.0} {
            error "hacora: the probit fit does not converge (slope turned negative at iteration $iteration)"
        }
        if {[lindex $theta 0] * $span > 1e4} {
            error "hacora: the probit fit does not converge (the curve is a step between two levels)"
        }
        set largest 0.0
        foreach change $delta value $theta {
            set largest [expr {max($largest, abs($change) / max(abs($value), 1e-3))}]
        }
        if {$largest < 1e-10} {
            lassign $theta a b_high b_low
            set sigma [expr {1.0 / $a}]
            set mean_high [expr {-$b_high / $a}]
            set mean_low [expr {-$b_low / $a}]
            foreach mean [list $mean_high $mean_low] {
                if {$mean < [lindex $levels 0] || $mean > [lindex $levels end]} {
                    error "hacora: a fitted switching point ($mean) lies outside the levels"
                }
            }
            return [dict create sigma $sigma mean_high $mean_high mean_low $mean_low \
                mean [expr {($mean_high + $mean_low) / 2.0}] \
                hysteresis [expr {$mean_low - $mean_high}] iterations $iteration]
        }
    }
    error "hacora: the probit fit does not converge in $limit iterations"
}

# S-CURVE LEVELS
proc hacora::noise::levels {sigma} {
    variable level_count
    variable level_span
    set levels {}
    for {set k 0} {$k < $level_count} {incr k} {
        lappend levels [format %.6g [expr {$sigma * $level_span * (2.0 * $k / ($level_count - 1) - 1.0)}]]
    }
    return $levels
}

# Each block visits every level once in a shuffled order, so the decision
# before any level is high about as often as low.
proc hacora::noise::sequence {count repeats seed} {
    set state $seed
    set order {}
    for {set block 0} {$block < $repeats} {incr block} {
        set indices {}
        for {set k 0} {$k < $count} {incr k} {
            lappend indices $k
        }
        for {set k [expr {$count - 1}]} {$k > 0} {incr k -1} {
            set state [expr {(1103515245 * $state + 12345) % 2147483648}]
            set other [expr {($state >> 8) % ($k + 1)}]
            set swap [lindex $indices $k]
            lset indices $k [lindex $indices $other]
            lset indices $other $swap
        }
        lappend order {*}$indices
    }
    return $order
}

# Gaussian values from a fixed seed (Box-Muller on a 31-bit congruential
# generator), so that every platform draws the same reset samples.
proc hacora::noise::gaussians {count seed} {
    set state $seed
    set values {}
    while {[llength $values] < $count} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set u1 [expr {($state + 1.0) / 2147483649.0}]
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set u2 [expr {$state / 2147483648.0}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend values [expr {$radius * cos(2.0 * acos(-1) * $u2)}] [expr {$radius * sin(2.0 * acos(-1) * $u2)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}
