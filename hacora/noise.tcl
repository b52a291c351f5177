namespace eval hacora::noise {
    variable boltzmann 1.380649e-23
    variable step 137e-12           ;# trrandom hold time, off the 50 ps clock grid
    variable low_frequency 1e6      ;# lower end of every noise integration
    variable level_count 15
    variable level_span 2.5         ;# levels cover plus and minus this many predicted sigmas
    variable repeats 61             ;# cycles per level, so 915 counted decisions
    variable least_decisions 900
    variable sequence_seed 7
    variable static_steps 4000      ;# trrandom steps in the static transient
    variable output_hold 0.1        ;# held output level of the static case, in vdd
    variable first_stage {fn fp qn qp}
    variable outputs {outp outn}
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

# SOURCES
# rms voltage of a node's reset sample
proc hacora::noise::ktc {capacitance temperature} {
    variable boltzmann
    if {$capacitance <= 0} {
        error "hacora: a reset node has capacitance $capacitance"
    }
    return [expr {sqrt($boltzmann * ($temperature + 273.15) / $capacitance)}]
}

# A trrandom source holds each Gaussian value for one step, so its one-sided
# density at low frequency is 2 sigma^2 step.
proc hacora::noise::step_sigma {density step} {
    return [expr {sqrt($density / (2.0 * $step))}]
}

# Input-referred figures of the static case: the device density at the input,
# the per-cycle sigma of the reset samples and the sigma they predict.
proc hacora::noise::budget {static temperature vdd} {
    variable first_stage
    variable outputs
    variable output_hold
    foreach name {g1 g2 i1 io s1_in so} {
        set $name [dict get $static $name]
    }
    foreach name {g1 g2 i1 io} {
        if {[set $name] <= 0} {
            error "hacora: the static case gives $name = [set $name], which must be positive"
        }
    }
    set c1 0.0
    foreach node $first_stage {
        set c1 [expr {$c1 + [dict get $static c_$node] / 4.0}]
    }
    set co 0.0
    foreach node $outputs {
        set co [expr {$co + [dict get $static c_$node] / 2.0}]
    }

    # first stage integrates from its reset level to mid-swing, the outputs
    # from their held level to vdd/2
    set t1 [expr {$c1 * $vdd / 2.0 / $i1}]
    set a1 [expr {$g1 * $t1 / $c1}]
    set go [expr {$g2 * $a1}]
    set t2 [expr {$co * (0.5 - $output_hold) * $vdd / $io}]
    set so_in [expr {$so / ($go * $go)}]

    set ktc_variance 0.0
    set terms {}
    foreach node $first_stage {
        set c [dict get $static c_$node]
        set term [expr {[ktc $c $temperature] * $c / ($g1 * $t1)}]
        dict set terms $node $term
        set ktc_variance [expr {$ktc_variance + $term * $term}]
    }
    foreach node $outputs {
        set c [dict get $static c_$node]
        set term [expr {[ktc $c $temperature] * $c / ($go * $t2)}]
        dict set terms $node $term
        set ktc_variance [expr {$ktc_variance + $term * $term}]
    }
    set density [expr {$s1_in + $so_in}]
    set predicted [expr {sqrt($density / (2.0 * $t1) + $ktc_variance)}]
    return [dict create density $density first_density $s1_in output_density $so_in \
        ktc_sigma [expr {sqrt($ktc_variance)}] ktc_terms $terms predicted $predicted \
        t1 $t1 a1 $a1 t2 $t2 c1 $c1 co $co]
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

# DECKS
proc hacora::noise::holders {vdd vicm} {
    variable output_hold
    set mid [expr {$vdd / 2.0}]
    set reset_output [expr {$output_hold * $vdd}]
    return [join [list \
        "xdut clk inp inn outp outn vdd 0 DUT" \
        "vsupply vdd 0 $vdd" \
        "vclk clk 0 $vdd" \
        "vfn xdut.fn 0 $mid" \
        "vfp xdut.fp 0 $mid" \
        "vqn xdut.qn 0 $mid" \
        "vqp xdut.qp 0 $mid" \
        "vop outp 0 $reset_output" \
        "von outn 0 $reset_output" \
        "* first-stage output: the differential current of the held nodes, positive for inp above inn" \
        "hf1 f1 0 vfp 1" \
        "hf2 f2 f1 vfn -1" \
        "hf3 f3 f2 vqn 1" \
        "hfirst first f3 vqp -1" \
        "* first-stage output through two poles at 500 MHz, where the trrandom spectrum is still flat" \
        "ebuffer1 buffer1 0 first 0 1" "rfilter1 buffer1 pole1 1k noisy=0" "cfilter1 pole1 0 318.31f" \
        "ebuffer2 buffer2 0 pole1 0 1" "rfilter2 buffer2 filtered 1k noisy=0" "cfilter2 filtered 0 318.31f" \
        "* second-stage output" \
        "ho1 o1 0 vop 1" \
        "hsecond second o1 von -1"] \n]
}

# The held outputs sit at 0.1 vdd, the decision bench's bound for a reset
# output, because at 0 V the reset devices carry no drain voltage and the
# second stage would show no gain.
proc hacora::noise::static_deck {header netlist cell vdd vicm cload} {
    variable low_frequency
    variable step
    set top [expr {1.0 / (2.0 * $step)}]
    set lines [list "* Hacora noise static case" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm]] \
        "vcm cm 0 $vicm" "vd d 0 0 ac 1" "einp inp cm d 0 0.5" "einn inn cm d 0 -0.5" \
        "cloadp outp 0 $cload" "cloadn outn 0 $cload"]
    lappend lines {*}[lmap line [split [string trim {
        .control
        set num_threads=1
        set sqrnoise
        op
        let hx_i1 = (-(i(vfn) + i(vfp)) + i(vqn) + i(vqp))/4
        let hx_io = (i(vop) + i(von))/2
        print hx_i1 hx_io
        ac lin 1 1meg 1meg
        let hx_g1 = real(v(first))
        print hx_g1
        alter vd acmag = 0
        alter vfp acmag = 1
        ac lin 1 1meg 1meg
        let hx_g2p = real(v(second))
        print hx_g2p
        alter vfp acmag = 0
        alter vfn acmag = 1
        ac lin 1 1meg 1meg
        let hx_g2n = real(v(second))
        print hx_g2n
        alter vfn acmag = 0
        alter vd acmag = 1
    }] \n] {string trim $line}]
    lappend lines "noise v(first) vd dec 20 $low_frequency $top" \
        "let hx_s1_in = inoise_total/([expr {$top - $low_frequency}])" \
        "let hx_s1_out = onoise_total/([expr {$top - $low_frequency}])" "print hx_s1_in hx_s1_out" \
        "noise v(filtered) vd dec 20 $low_frequency 50g" \
        "let hx_filtered = onoise_total" "print hx_filtered" \
        "echo hacora first-stage devices" "noise v(first) vd lin 1 100meg 100meg 1" "print all" \
        "noise v(second) vfp dec 20 $low_frequency $top" \
        "let hx_so = onoise_total/([expr {$top - $low_frequency}])" "print hx_so" \
        "echo hacora second-stage devices" "noise v(second) vfp lin 1 100meg 100meg 1" "print all" \
        "echo hacora reset state" \
        "alter vd acmag = 0" "alter vclk dc = 0" "alter vfn dc = $vdd" "alter vfp dc = $vdd" \
        "alter vqn dc = 0" "alter vqp dc = 0" "alter vop dc = 0" "alter von dc = 0"
    foreach node {fn fp qn qp op on} {
        lappend lines "alter v$node acmag = 1" "ac lin 1 10meg 10meg" \
            "let hx_c_$node = -imag(i(v$node))/(2*pi*1e7)" "print hx_c_$node" "alter v$node acmag = 0"
    }
    lappend lines "echo hacora static done" ".endc" ".end" ""
    return [join $lines \n]
}

proc hacora::noise::print_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^hx_(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "hacora: ngspice printed hx_$name = $value"
            }
            if {[dict exists $values $name]} {
                error "hacora: ngspice printed hx_$name twice"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Device lines of a flat netlist: name, drain, gate and source.
proc hacora::noise::devices {netlist} {
    set text [hacora::read_text $netlist "no netlist $netlist"]
    set devices [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8_lvt\M} $line -> name drain gate source bulk polarity]} {
            dict set devices [string tolower $name] [list $drain $gate $source $polarity]
        }
    }
    return $devices
}

proc hacora::noise::group {terminals} {
    lassign $terminals drain gate source polarity
    switch -- $gate {
        inp - inn {return "input pairs"}
        qn - qp {return "Mx"}
        fn - fp {return "MR"}
        outp - outn {return "latch"}
        clk - clkb {
            if {[lsearch -exact [list $drain $source] tn] >= 0 || [lsearch -exact [list $drain $source] tp] >= 0} {
                return "first-stage tails"
            }
            if {[lsearch -exact [list $drain $source] t2] >= 0} {
                return "second-stage tail"
            }
            return "reset and clock"
        }
    }
    return "other"
}

# Sums the per-device densities that follow a marker line into groups.
proc hacora::noise::group_densities {text marker devices} {
    set start [string first $marker $text]
    if {$start < 0} {
        error "hacora: no '$marker' in the static case log"
    }
    set groups [dict create]
    set found 0
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^onoise\.m\.xdut\.(x[^.]+)\.m\S+\s+=\s+(\S+)\s*$} $line -> device value]} {
            if {![dict exists $devices $device]} {
                error "hacora: the static case names device $device, which the netlist lacks"
            }
            set name [group [dict get $devices $device]]
            if {![dict exists $groups $name]} {
                dict set groups $name 0.0
            }
            dict set groups $name [expr {[dict get $groups $name] + $value}]
            incr found
        } elseif {$found && [regexp {^hacora } $line]} {
            break
        }
    }
    if {$found == 0} {
        error "hacora: no device noise after '$marker' in the static case log"
    }
    return $groups
}

# Runs the static case in a folder and returns its figures.
proc hacora::noise::static_case {folder header netlist cell vdd vicm cload} {
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    hacora::ngspice $folder [static_deck $header $netlist $cell $vdd $vicm $cload] "hacora static done"
    set text [hacora::read_text [file join $folder ngspice.log] "no ngspice log in $folder"]
    set values [print_values $text]
    set result [dict create]
    foreach {key name} {i1 i1 io io g1 g1 g2p g2p g2n g2n s1_in s1_in s1_out s1_out so so filtered filtered
            c_fn c_fn c_fp c_fp c_qn c_qn c_qp c_qp c_outp c_op c_outn c_on} {
        if {![dict exists $values $name]} {
            error "hacora: the static case printed no hx_$name, see $folder/ngspice.log"
        }
        dict set result $key [dict get $values $name]
    }
    # fp drives outn low, so the second stage's gain is the mean of both sides
    dict set result g2 [expr {([dict get $result g2p] - [dict get $result g2n]) / 2.0}]
    set devices [devices $netlist]
    dict set result first_groups [group_densities $text "hacora first-stage devices" $devices]
    dict set result second_groups [group_densities $text "hacora second-stage devices" $devices]
    return $result
}


# STATIC TRANSIENT
# The static point driven only by the two input sources, sized from the
# first stage's own input-referred density. The rms of the filtered
# first-stage output must match its .noise total. The filter keeps out the
# edges of the trrandom steps, which reach the held nodes through the gate
# capacitance of the pairs.
proc hacora::noise::static_transient_deck {header netlist cell vdd vicm density} {
    variable step
    variable static_steps
    set pin [expr {[step_sigma $density $step] / sqrt(2.0)}]
    set stop [expr {$static_steps * $step}]
    set lines [list "* Hacora noise static transient" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm]] \
        "vnoisep inp cmp dc 0 trrandom(2 $step 0 $pin 0)" "vcmp cmp 0 $vicm" \
        "vnoisen inn cmn dc 0 trrandom(2 $step 0 $pin 0)" "vcmn cmn 0 $vicm" \
        "edifference difference 0 inp inn 1" \
        ".control" "set num_threads=1" \
        "tran [expr {$step / 4}] $stop 0 [expr {$step / 4}]" \
        "meas tran hx_mean avg v(filtered) from=[expr {20 * $step}] to=$stop" \
        "meas tran hx_square rms v(filtered) from=[expr {20 * $step}] to=$stop" \
        "meas tran hx_input rms v(difference) from=$step to=$stop" \
        "let hx_rms = sqrt(hx_square^2 - hx_mean^2)" "print hx_rms hx_input" \
        "echo hacora static transient done" ".endc" ".end" ""]
    return [join $lines \n]
}

proc hacora::noise::static_check {folder header netlist cell vdd vicm cload} {
    variable step
    set static [static_case [file join $folder static] $header $netlist $cell $vdd $vicm $cload]
    set density [dict get $static s1_in]
    set transient [file join $folder transient]
    file mkdir $transient
    hacora::ngspice $transient [static_transient_deck $header $netlist $cell $vdd $vicm $density] \
        "hacora static transient done"
    set values [print_values [hacora::read_text [file join $transient ngspice.log] "no ngspice log in $transient"]]
    foreach name {rms input} {
        if {![dict exists $values $name]} {
            error "hacora: the static transient printed no hx_$name"
        }
    }
    set expected [expr {sqrt([dict get $static filtered])}]
    return [dict create transient [dict get $values rms] noise $expected \
        ratio [expr {[dict get $values rms] / $expected}] input_rms [dict get $values input] \
        input_expected [step_sigma $density $step] static $static]
}

# S-CURVE
# The level of each cycle and its reset sample, a fresh Gaussian value held
# for the cycle, share one piecewise-linear source per pin that changes during
# the reset before the rising edge. A trrandom source for the reset samples
# stopped ngspice with "timestep too small" next to the level ramps.
proc hacora::noise::scurve_deck {header netlist cell vdd vicm fclk cload levels order white reset seed} {
    variable step
    set period [expr {1.0 / $fclk}]
    set cycles [llength $order]
    set ramp 50e-12
    set samples [gaussians [expr {2 * $cycles}] $seed]
    set pwlp {}
    set pwln {}
    for {set k 0} {$k < $cycles} {incr k} {
        set level [expr {[lindex $levels [lindex $order $k]] / 1000.0}]
        set valuep [format %.9g [expr {$vicm + $level / 2.0 + $reset * [lindex $samples [expr {2 * $k}]]}]]
        set valuen [format %.9g [expr {$vicm - $level / 2.0 + $reset * [lindex $samples [expr {2 * $k + 1}]]}]]
        if {$k == 0} {
            lappend pwlp 0 $valuep
            lappend pwln 0 $valuen
            set previousp $valuep
            set previousn $valuen
            continue
        }
        set change [expr {$period / 2.0 + $k * $period - $period / 8.0 - $ramp}]
        lappend pwlp [format %.12g $change] $previousp [format %.12g [expr {$change + $ramp}]] $valuep
        lappend pwln [format %.12g $change] $previousn [format %.12g [expr {$change + $ramp}]] $valuen
        set previousp $valuep
        set previousn $valuen
    }
    set first [expr {$period / 2.0 + $period / 2.0 - 30e-12}]
    set last [expr {$first + ($cycles - 1) * $period}]
    set lines [list "* Hacora noise S-curve" ".include \"$header\"" ".include \"$netlist\"" \
        ".subckt comparator clk inp inn outp outn vdd vss" "xcell clk inp inn outp outn vdd vss $cell" ".ends" \
        "xdut clk inp inn outp outn vdd 0 comparator" \
        "cloadp outp 0 $cload" "cloadn outn 0 $cload" "vsupply vdd 0 $vdd" \
        "vclk clk 0 pulse(0 $vdd [expr {$period / 2.0 - 25e-12}] 50p 50p [expr {$period / 2.0 - 50e-12}] $period)" \
        "vlevelp levelp 0 pwl($pwlp)" "vleveln leveln 0 pwl($pwln)" \
        "* the white steps sit half a picosecond off the 25 ps grid of every other edge" \
        "vwhitep inp levelp dc 0 trrandom(2 $step 0.5p $white 0)" \
        "vwhiten inn leveln dc 0 trrandom(2 $step 0.5p $white 0)" \
        ".control" "set num_threads=1" \
        "save v(outp) v(outn)" \
        "tran $period [format %.12g $last] [format %.12g $first] 20p" \
        "linearize v(outp) v(outn)" "let hx_difference = v(outp) - v(outn)" \
        "wrdata decisions.txt hx_difference" \
        "echo hacora scurve done" ".endc" ".end" ""]
    return [join $lines \n]
}

# Decisions from the sampled output difference, 1 for outp high. Near the
# switching point the latch can still be resolving at the falling edge (one
# cycle in nine at ss), and such a late decision counts by the sign it has
# reached, which is the sign the input and the noise gave it. A difference
# under 1 uV is undecided, and more than half the cycles late means a cell
# that does not resolve; both fail the bench.
proc hacora::noise::read_decisions {path count vdd} {
    set rows [hacora::read_numbers $path $count "decision" 2]
    set decisions {}
    set late 0
    set index 0
    foreach row $rows {
        set difference [lindex $row 1]
        if {abs($difference) < 1e-6} {
            error "hacora: cycle $index is undecided (outp - outn = $difference V at the falling edge)"
        }
        if {abs($difference) < $vdd / 2.0} {
            incr late
        }
        lappend decisions [expr {$difference > 0 ? 1 : 0}]
        incr index
    }
    if {2 * $late > $count} {
        error "hacora: $late of $count cycles had not passed vdd/2 at the falling edge"
    }
    return [list $decisions $late]
}

# BENCH
proc hacora::noise::environment {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "hacora: SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc hacora::noise::spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value - suffix]} {
        error "hacora: '$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc hacora::noise::bench {cell} {
    variable step
    variable level_count
    variable repeats
    variable least_decisions
    variable sequence_seed
    set folder [environment DIR]
    set header [environment HEADER]
    set netlist [environment NETLIST]
    set vdd [spice_number [environment VDD]]
    set temperature [spice_number [environment TEMP]]
    set vicm [spice_number [environment VICM]]
    set fclk [spice_number [environment FCLK]]
    set cload [environment CLOAD]
    foreach name {header netlist} {
        if {![file readable [set $name]]} {
            error "hacora: cannot read [set $name]"
        }
        set $name [file normalize [set $name]]
    }

    set static [static_case [file join $folder static] $header $netlist $cell $vdd $vicm $cload]
    set budget [budget $static $temperature $vdd]
    set predicted [dict get $budget predicted]
    set levels [levels [expr {$predicted * 1e3}]]
    set order [concat 0 [sequence $level_count $repeats $sequence_seed]]
    if {[llength $order] - 1 < $least_decisions} {
        error "hacora: only [expr {[llength $order] - 1}] counted decisions are planned"
    }
    set white [step_sigma [dict get $budget density] $step]
    set white_pin [expr {$white / sqrt(2.0)}]
    set reset_pin [expr {[dict get $budget ktc_sigma] / sqrt(2.0)}]

    set run [file join $folder scurve]
    file mkdir $run
    hacora::ngspice $run [scurve_deck $header $netlist $cell $vdd $vicm $fclk $cload \
        $levels $order $white_pin $reset_pin $sequence_seed] "hacora scurve done"
    lassign [read_decisions [file join $run decisions.txt] [llength $order] $vdd] decisions late
    set counts [tally [lmap index $order {lindex $levels $index}] $decisions]
    write_counts [file join $folder counts.txt] $counts
    set counted [counted $counts]
    set fit [fit $counts]
    report $folder $static $budget $fit $counted $late
    puts [format "sigma_mv = %.6g" [dict get $fit sigma]]
    puts [format "mean_mv = %.6g" [dict get $fit mean]]
    puts [format "hysteresis_mv = %.6g" [dict get $fit hysteresis]]
    puts [format "predicted_mv = %.6g" [expr {$predicted * 1e3}]]
    puts "decisions = $counted"
    puts "late = $late"
}

proc hacora::noise::report {folder static budget fit counted late} {
    set channel [open [file join $folder noise.txt] w]
    puts $channel [format "first-stage gain %.4g, transconductance %.4g uS, integration %.4g ps" \
        [dict get $budget a1] [expr {[dict get $static g1] * 1e6}] [expr {[dict get $budget t1] * 1e12}]]
    puts $channel [format "input density %.4g nV/rtHz (first stage %.4g, second stage and latch %.4g)" \
        [expr {sqrt([dict get $budget density]) * 1e9}] [expr {sqrt([dict get $budget first_density]) * 1e9}] \
        [expr {sqrt([dict get $budget output_density]) * 1e9}]]
    puts $channel [format "reset samples at the input %.4g mV per cycle" [expr {[dict get $budget ktc_sigma] * 1e3}]]
    dict for {node term} [dict get $budget ktc_terms] {
        puts $channel [format "  %s %.4g fF, %.4g mV at the input" $node [expr {[dict get $static c_$node] * 1e15}] [expr {$term * 1e3}]]
    }
    foreach {name title} {first_groups "first-stage output at 100 MHz" second_groups "second-stage output at 100 MHz"} {
        puts $channel "$title:"
        dict for {group value} [dict get $static $name] {
            puts $channel [format "  %s %.4g" $group $value]
        }
    }
    puts $channel [format "predicted %.4g mV, fitted %.4g mV over %d decisions in %d iterations" \
        [expr {[dict get $budget predicted] * 1e3}] [dict get $fit sigma] $counted [dict get $fit iterations]]
    puts $channel "$late decisions had not passed vdd/2 at the falling edge and count by their sign"
    close $channel
}
