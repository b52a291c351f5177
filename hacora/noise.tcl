namespace eval hacora::noise {
    variable boltzmann 1.380649e-23
    variable step 137e-12           ;# trrandom hold time, off the 50 ps clock grid
    variable low_frequency 1e6      ;# lower end of every noise integration
    variable repeats 61             ;# cycles per level, so 915 counted decisions
    variable sequence_seed 7
    variable charge_seed 11         ;# output reset charges
    variable static_steps 4000      ;# trrandom steps in each static transient
    variable output_hold 0.1        ;# held output level of the first static point, in vdd
    variable first_stage {fn fp qn qp}
    variable outputs {outp outn}
    variable ports {clk inp inn outp outn vdd vss}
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

# rms charge that a reset leaves on a node
proc hacora::noise::reset_charge {capacitance temperature} {
    return [expr {$capacitance * [ktc $capacitance $temperature]}]
}

# A trrandom source holds each Gaussian value for one step, so its one-sided
# density at low frequency is 2 sigma^2 step.
proc hacora::noise::step_sigma {density step} {
    return [expr {sqrt($density / (2.0 * $step))}]
}

# Input-referred figures of the first static point: the device densities at
# the input, the per-cycle sigma of the reset samples, the sigma that the
# first-stage part predicts and the sigma that all of them predict when
# referred to the input. The bench injects only the first-stage part at the
# inputs, and its prediction sets the span of the S-curve levels, because the
# referral of the second stage through g2 A1 reads up to three times high.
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

    set first_variance 0.0
    set output_variance 0.0
    set terms {}
    foreach node $first_stage {
        set c [dict get $static c_$node]
        set term [expr {[ktc $c $temperature] * $c / ($g1 * $t1)}]
        dict set terms $node $term
        set first_variance [expr {$first_variance + $term * $term}]
    }
    foreach node $outputs {
        set c [dict get $static c_$node]
        set term [expr {[ktc $c $temperature] * $c / ($go * $t2)}]
        dict set terms $node $term
        set output_variance [expr {$output_variance + $term * $term}]
    }
    set density [expr {$s1_in + $so_in}]
    set predicted [expr {sqrt($density / (2.0 * $t1) + $first_variance + $output_variance)}]
    set first_predicted [expr {sqrt($s1_in / (2.0 * $t1) + $first_variance)}]
    return [dict create density $density first_density $s1_in output_density $so_in \
        first_ktc_sigma [expr {sqrt($first_variance)}] first_predicted $first_predicted \
        ktc_sigma [expr {sqrt($first_variance + $output_variance)}] ktc_terms $terms predicted $predicted \
        t1 $t1 a1 $a1 t2 $t2 c1 $c1 co $co]
}

# DECKS
proc hacora::noise::holders {vdd vicm output} {
    set mid [expr {$vdd / 2.0}]
    return [join [list \
        "xdut clk inp inn outp outn vdd 0 DUT" \
        "vsupply vdd 0 $vdd" \
        "vclk clk 0 $vdd" \
        "vfn xdut.fn 0 $mid" \
        "vfp xdut.fp 0 $mid" \
        "vqn xdut.qn 0 $mid" \
        "vqp xdut.qp 0 $mid" \
        "vop outp 0 $output" \
        "von outn 0 $output" \
        "* first-stage output: the differential current of the held nodes, positive for inp above inn" \
        "hf1 f1 0 vfp 1" \
        "hf2 f2 f1 vfn -1" \
        "hf3 f3 f2 vqn 1" \
        "hfirst first f3 vqp -1" \
        "* both outputs through two poles at 500 MHz, where the trrandom spectrum is still flat" \
        "ebuffer1 buffer1 0 first 0 1" "rfilter1 buffer1 pole1 1k noisy=0" "cfilter1 pole1 0 318.31f" \
        "ebuffer2 buffer2 0 pole1 0 1" "rfilter2 buffer2 filtered 1k noisy=0" "cfilter2 filtered 0 318.31f" \
        "* second-stage output" \
        "ho1 o1 0 vop 1" \
        "hsecond second o1 von -1" \
        "ebuffer3 buffer3 0 second 0 1" "rfilter3 buffer3 pole3 1k noisy=0" "cfilter3 pole3 0 318.31f" \
        "ebuffer4 buffer4 0 pole3 0 1" "rfilter4 buffer4 second_filtered 1k noisy=0" \
        "cfilter4 second_filtered 0 318.31f"] \n]
}

# The bench clock, rising at half a period with 50 ps edges
proc hacora::noise::clock_source {vdd period} {
    return "vclk clk 0 pulse(0 $vdd [expr {$period / 2.0 - 25e-12}] 50p 50p [expr {$period / 2.0 - 50e-12}] $period)"
}

# The held outputs sit at 0.1 vdd, the decision bench's bound for a reset
# output, because at 0 V the reset devices carry no drain voltage and the
# second stage would show no gain.
proc hacora::noise::static_deck {header netlist cell vdd vicm cload} {
    variable low_frequency
    variable step
    variable output_hold
    set top [expr {1.0 / (2.0 * $step)}]
    set lines [list "* Hacora noise static case" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm [expr {$output_hold * $vdd}]]] \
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
    variable output_hold
    set pin [expr {[step_sigma $density $step] / sqrt(2.0)}]
    set stop [expr {$static_steps * $step}]
    set lines [list "* Hacora noise static transient" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm [expr {$output_hold * $vdd}]]] \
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

# SECOND STATIC POINT
# A noiseless cycle at zero input gives the level of the outputs when fn and
# fp cross vdd/2, where MR and the latch act on the decision.
proc hacora::noise::crossing_deck {header netlist cell vdd vicm fclk cload} {
    set period [expr {1.0 / $fclk}]
    set mid [expr {$vdd / 2.0}]
    set lines [list "* Hacora noise crossing level" ".include \"$header\"" ".include \"$netlist\"" \
        "xdut clk inp inn outp outn vdd 0 $cell" "vsupply vdd 0 $vdd" \
        [clock_source $vdd $period] \
        "vinp inp 0 $vicm" "vinn inn 0 $vicm" "cloadp outp 0 $cload" "cloadn outn 0 $cload" \
        ".control" "set num_threads=1" \
        "tran 5p [expr {$period}] 0 5p" \
        "meas tran fn_time when v(xdut.fn)=$mid fall=1" \
        "meas tran fp_time when v(xdut.fp)=$mid fall=1" \
        "meas tran outp_level find v(outp) when v(xdut.fn)=$mid fall=1" \
        "meas tran outn_level find v(outn) when v(xdut.fp)=$mid fall=1" \
        "let hx_fn_time = fn_time" "let hx_fp_time = fp_time" \
        "let hx_outp = outp_level" "let hx_outn = outn_level" \
        "print hx_fn_time hx_fp_time hx_outp hx_outn" \
        "echo hacora crossing done" ".endc" ".end" ""]
    return [join $lines \n]
}

proc hacora::noise::crossing_level {folder header netlist cell vdd vicm fclk cload} {
    file mkdir $folder
    hacora::ngspice $folder [crossing_deck $header $netlist $cell $vdd $vicm $fclk $cload] "hacora crossing done"
    set log [file join $folder ngspice.log]
    return [crossing_values [hacora::read_text $log "no ngspice log in $folder"] $vdd $log]
}

# The crossing run's figures, with the outputs' mean level as level.
proc hacora::noise::crossing_values {text vdd log} {
    set values [print_values $text]
    foreach name {fn_time fp_time outp outn} {
        if {![dict exists $values $name]} {
            error "hacora: the crossing run printed no hx_$name, see $log"
        }
    }
    set level [expr {([dict get $values outp] + [dict get $values outn]) / 2.0}]
    if {$level <= 0 || $level >= $vdd} {
        error "hacora: the outputs pass [format %.4g $level] V when fn and fp cross vdd/2, outside the supply"
    }
    return [dict merge $values [dict create level $level]]
}

# MR and latch devices with a terminal on an output: the output and the node
# on the device's other side, where its drain noise returns.
proc hacora::noise::output_devices {devices} {
    variable outputs
    set found {}
    dict for {name terminals} $devices {
        lassign $terminals drain gate source
        if {[group $terminals] ni {MR latch}} {
            if {$drain in $outputs || $source in $outputs} {
                error "hacora: $name of group [group $terminals] sits on an output, where the bench has no source for it"
            }
            continue
        }
        if {$drain in $outputs && $source ni $outputs} {
            lappend found [list $name $drain $source]
        } elseif {$source in $outputs && $drain ni $outputs} {
            lappend found [list $name $source $drain]
        } else {
            error "hacora: $name of group [group $terminals] joins $drain and $source, not one output"
        }
    }
    if {$found eq ""} {
        error "hacora: the netlist has no MR or latch device on an output"
    }
    return $found
}

# The outputs are held at the crossing level, fn, fp, qn and qp at vdd/2.
# The first .noise, at the filtered output with the source nodes free, is the
# reference of the output check. The second holds those nodes at their own
# level, so that each device's noise reaches a held output whole and reads as
# its drain current density.
proc hacora::noise::output_deck {header netlist cell vdd vicm cload level held} {
    variable low_frequency
    variable step
    set top [expr {1.0 / (2.0 * $step)}]
    set lines [list "* Hacora noise second static point" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm $level]] \
        "vcm cm 0 $vicm" "vd d 0 0" "einp inp cm d 0 0.5" "einn inn cm d 0 -0.5" \
        "cloadp outp 0 $cload" "cloadn outn 0 $cload"]
    foreach node $held {
        lappend lines "vhold_$node hold_$node 0 0" "rhold_$node xdut.$node hold_$node 1e15 noisy=0"
    }
    lappend lines ".control" "set num_threads=1" "set sqrnoise" "op" \
        "let hx_io = (i(vop) + i(von))/2" "print hx_io"
    foreach node $held {
        lappend lines "let hx_held_$node = v(xdut.$node)" "print hx_held_$node" \
            "alter vhold_$node dc = \$&hx_held_$node"
    }
    lappend lines "alter vfp acmag = 1" \
        "noise v(second_filtered) vfp dec 20 $low_frequency 50g" \
        "let hx_reference = onoise_total" "print hx_reference"
    foreach node $held {
        lappend lines "alter rhold_$node = 1m"
    }
    lappend lines "noise v(second) vfp dec 20 $low_frequency $top 1" \
        "echo hacora output devices" "print all" \
        "let hx_held_total = onoise_total/([expr {$top - $low_frequency}])" "print hx_held_total" \
        "echo hacora output point done" ".endc" ".end" ""
    return [join $lines \n]
}

# Drain current densities, averaged over the band of the sources, summed for
# each output and return node.
proc hacora::noise::output_sources {text devices bandwidth} {
    set start [string first "hacora output devices" $text]
    if {$start < 0} {
        error "hacora: no 'hacora output devices' in the second static point's log"
    }
    set totals [dict create]
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^onoise_total\.m\.xdut\.(x[^.]+)\.m[^.\s]+\s+=\s+(\S+)\s*$} $line -> device value]} {
            if {![string is double -strict $value]} {
                error "hacora: ngspice printed $value for $device at the second static point"
            }
            dict set totals $device $value
        }
    }
    set sources [dict create]
    foreach entry [output_devices $devices] {
        lassign $entry device output other
        if {![dict exists $totals $device]} {
            error "hacora: the second static point gives no noise for $device"
        }
        dict set sources [list $output $other] [expr {
            ([dict exists $sources [list $output $other]] ? [dict get $sources [list $output $other]] : 0.0)
            + [dict get $totals $device] / $bandwidth}]
    }
    return [lmap key [lsort [dict keys $sources]] {list {*}$key [dict get $sources $key]}]
}

proc hacora::noise::output_point {folder header netlist cell vdd vicm cload level} {
    variable low_frequency
    variable step
    variable ports
    file mkdir $folder
    set devices [devices $netlist]
    set held [lsort -unique [lmap entry [output_devices $devices] {
        set other [lindex $entry 2]
        if {$other in $ports} continue
        set other
    }]]
    hacora::ngspice $folder [output_deck $header $netlist $cell $vdd $vicm $cload $level $held] \
        "hacora output point done"
    set text [hacora::read_text [file join $folder ngspice.log] "no ngspice log in $folder"]
    set values [print_values $text]
    foreach name [concat io reference held_total [lmap node $held {string cat held_ $node}]] {
        if {![dict exists $values $name]} {
            error "hacora: the second static point printed no hx_$name, see $folder/ngspice.log"
        }
    }
    set sources [output_sources $text $devices [expr {1.0 / (2.0 * $step) - $low_frequency}]]
    return [dict create level $level io [dict get $values io] reference [dict get $values reference] \
        held_total [dict get $values held_total] sources $sources]
}

# One noise current for each output and return node. A node of the cell's own
# is named through the instance path. The current is a transconductance on a
# unit trrandom voltage, because a trrandom current source in ngspice 45 holds
# its second value for the rest of the run.
proc hacora::noise::output_source_lines {sources path} {
    variable step
    variable ports
    set lines {}
    set index 0
    foreach source $sources {
        lassign $source output other density
        set nodes {}
        foreach node [list $output $other] {
            if {$node eq "vss"} {
                lappend nodes 0
            } elseif {$node in $ports} {
                lappend nodes $node
            } else {
                lappend nodes $path$node
            }
        }
        lappend lines [format "vnoise%d unit%d 0 dc 0 trrandom(2 %g 0.5p 1 0)" $index $index $step] \
            [format "gnoise%d %s %s unit%d 0 %.6g" $index {*}$nodes $index [step_sigma $density $step]]
        incr index
    }
    return $lines
}

# The second static point driven only by the output sources. The rms of the
# filtered differential output current must match the first .noise there.
proc hacora::noise::output_transient_deck {header netlist cell vdd vicm cload level sources} {
    variable step
    variable static_steps
    set stop [expr {$static_steps * $step}]
    set lines [list "* Hacora noise output transient" \
        ".include \"$header\"" ".include \"$netlist\"" \
        [string map [list DUT $cell] [holders $vdd $vicm $level]] \
        "vinp inp 0 $vicm" "vinn inn 0 $vicm" "cloadp outp 0 $cload" "cloadn outn 0 $cload" \
        {*}[output_source_lines $sources xdut.] \
        ".control" "set num_threads=1" \
        "tran [expr {$step / 4}] $stop 0 [expr {$step / 4}]" \
        "meas tran output_mean avg v(second_filtered) from=[expr {20 * $step}] to=$stop" \
        "meas tran output_square rms v(second_filtered) from=[expr {20 * $step}] to=$stop" \
        "let hx_rms = sqrt(output_square^2 - output_mean^2)" "print hx_rms" \
        "echo hacora output transient done" ".endc" ".end" ""]
    return [join $lines \n]
}

proc hacora::noise::output_check {folder header netlist cell vdd vicm fclk cload} {
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set crossing [crossing_level [file join $folder crossing] $header $netlist $cell $vdd $vicm $fclk $cload]
    set point [output_point [file join $folder output] $header $netlist $cell $vdd $vicm $cload \
        [dict get $crossing level]]
    set transient [file join $folder output_transient]
    file mkdir $transient
    hacora::ngspice $transient [output_transient_deck $header $netlist $cell $vdd $vicm $cload \
        [dict get $crossing level] [dict get $point sources]] "hacora output transient done"
    set values [print_values [hacora::read_text [file join $transient ngspice.log] "no ngspice log in $transient"]]
    if {![dict exists $values rms]} {
        error "hacora: the output transient printed no hx_rms"
    }
    set expected [expr {sqrt([dict get $point reference])}]
    return [dict create transient [dict get $values rms] noise $expected \
        ratio [expr {[dict get $values rms] / $expected}] level [dict get $crossing level] point $point]
}

# S-CURVE
# The level of each cycle and its first-stage reset sample, a fresh Gaussian
# value held for the cycle, share one piecewise-linear source per pin that
# changes during the reset before the rising edge. A trrandom source for the
# reset samples stopped ngspice with "timestep too small" next to the level
# ramps. MR and latch noise enters at the outputs, and each output gets a
# fresh kT/C charge at the end of every reset.
proc hacora::noise::scurve_deck {header netlist cell vdd vicm fclk cload levels order white reset seed sources charge} {
    variable step
    variable charge_seed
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

    # output reset charge, a 50 ps triangle ending 75 ps before each rising edge
    set charges [gaussians [expr {2 * $cycles}] $charge_seed]
    set pwlq {outp {} outn {}}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$period / 2.0 - 25e-12 + $k * $period}]
        foreach output {outp outn} offset {0 1} {
            set peak [expr {[dict get $charge $output] * [lindex $charges [expr {2 * $k + $offset}]] / 25e-12}]
            dict lappend pwlq $output [format %.12g [expr {$edge - 125e-12}]] 0 \
                [format %.12g [expr {$edge - 100e-12}]] [format %.6g $peak] [format %.12g [expr {$edge - 75e-12}]] 0
        }
    }

    set first [expr {$period / 2.0 + $period / 2.0 - 30e-12}]
    set last [expr {$first + ($cycles - 1) * $period}]
    set lines [list "* Hacora noise S-curve" ".include \"$header\"" ".include \"$netlist\"" \
        ".subckt comparator clk inp inn outp outn vdd vss" "xcell clk inp inn outp outn vdd vss $cell" ".ends" \
        "xdut clk inp inn outp outn vdd 0 comparator" \
        "cloadp outp 0 $cload" "cloadn outn 0 $cload" "vsupply vdd 0 $vdd" \
        [clock_source $vdd $period] \
        "vlevelp levelp 0 pwl($pwlp)" "vleveln leveln 0 pwl($pwln)" \
        "* the white steps sit half a picosecond off the 25 ps grid of every other edge" \
        "vwhitep inp levelp dc 0 trrandom(2 $step 0.5p $white 0)" \
        "vwhiten inn leveln dc 0 trrandom(2 $step 0.5p $white 0)" \
        {*}[output_source_lines $sources xdut.xcell.] \
        "ichargep 0 outp pwl([dict get $pwlq outp])" "ichargen 0 outn pwl([dict get $pwlq outn])" \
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
    set predicted [dict get $budget first_predicted]
    set levels [levels [expr {$predicted * 1e3}]]
    set order [concat 0 [sequence $level_count $repeats $sequence_seed]]
    if {[llength $order] - 1 < $least_decisions} {
        error "hacora: only [expr {[llength $order] - 1}] counted decisions are planned"
    }
    set crossing [crossing_level [file join $folder crossing] $header $netlist $cell $vdd $vicm $fclk $cload]
    set point [output_point [file join $folder output] $header $netlist $cell $vdd $vicm $cload \
        [dict get $crossing level]]
    set white_pin [expr {[step_sigma [dict get $budget first_density] $step] / sqrt(2.0)}]
    set reset_pin [expr {[dict get $budget first_ktc_sigma] / sqrt(2.0)}]
    set charge [dict create]
    foreach output {outp outn} {
        dict set charge $output [reset_charge [dict get $static c_$output] $temperature]
    }

    set run [file join $folder scurve]
    file mkdir $run
    hacora::ngspice $run [scurve_deck $header $netlist $cell $vdd $vicm $fclk $cload \
        $levels $order $white_pin $reset_pin $sequence_seed [dict get $point sources] $charge] "hacora scurve done"
    lassign [read_decisions [file join $run decisions.txt] [llength $order] $vdd] decisions late
    set counts [tally [lmap index $order {lindex $levels $index}] $decisions]
    write_counts [file join $folder counts.txt] $counts
    set counted [counted $counts]
    set fit [fit $counts]
    report $folder $static $budget $point $charge $fit $counted $late
    puts [format "sigma_mv = %.6g" [dict get $fit sigma]]
    puts [format "mean_mv = %.6g" [dict get $fit mean]]
    puts [format "hysteresis_mv = %.6g" [dict get $fit hysteresis]]
    puts [format "predicted_mv = %.6g" [expr {$predicted * 1e3}]]
    puts "decisions = $counted"
    puts "late = $late"
}

proc hacora::noise::report {folder static budget point charge fit counted late} {
    set channel [open [file join $folder noise.txt] w]
    puts $channel "FIRST STATIC POINT (outputs at 0.1 vdd)"
    puts $channel [format "first-stage gain %.4g, transconductance %.4g uS, integration %.4g ps" \
        [dict get $budget a1] [expr {[dict get $static g1] * 1e6}] [expr {[dict get $budget t1] * 1e12}]]
    puts $channel [format "input sources %.4g nV/rtHz" [expr {sqrt([dict get $budget first_density]) * 1e9}]]
    puts $channel [format "first-stage reset samples at the input %.4g mV per cycle" \
        [expr {[dict get $budget first_ktc_sigma] * 1e3}]]
    dict for {node term} [dict get $budget ktc_terms] {
        puts $channel [format "  %s %.4g fF, %.4g mV at the input" $node [expr {[dict get $static c_$node] * 1e15}] [expr {$term * 1e3}]]
    }
    foreach {name title} {first_groups "first-stage output at 100 MHz" second_groups "second-stage output at 100 MHz"} {
        puts $channel "$title:"
        dict for {group value} [dict get $static $name] {
            puts $channel [format "  %s %.4g" $group $value]
        }
    }
    puts $channel [format "second stage and latch referred to the input %.4g nV/rtHz (not injected)" \
        [expr {sqrt([dict get $budget output_density]) * 1e9}]]
    puts $channel "SECOND STATIC POINT"
    puts $channel [format "outputs at %.4g V, where fn and fp cross vdd/2" [dict get $point level]]
    foreach source [dict get $point sources] {
        lassign $source output other density
        puts $channel [format "  %s to %s %.4g pA/rtHz" $output $other [expr {sqrt($density) * 1e12}]]
    }
    dict for {output value} $charge {
        puts $channel [format "  %s reset charge %.4g aC" $output [expr {$value * 1e18}]]
    }
    puts $channel "S-CURVE"
    puts $channel [format "predicted %.4g mV by the input sources, %.4g mV with every source referred to the input" \
        [expr {[dict get $budget first_predicted] * 1e3}] [expr {[dict get $budget predicted] * 1e3}]]
    puts $channel [format "fitted %.4g mV over %d decisions in %d iterations" \
        [dict get $fit sigma] $counted [dict get $fit iterations]]
    puts $channel "$late decisions had not passed vdd/2 at the falling edge and count by their sign"
    close $channel
}

# STATIC CHECKS
# Both checks on the schematic at tt, at the noise row's conditions. Each
# transient must read within 10% of its .noise figure.
proc hacora::noise::static_checks {cell folder} {
    set spec [hacora::spec::read [file join $hacora::root build spec $cell.json]]
    set corner [dict get $spec corners tt]
    set at [dict get $spec rows noise at]
    foreach key {vicm fclk cload} {
        if {![dict exists $at $key]} {
            error "hacora: the noise row gives no $key"
        }
    }
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temp]
    set vicm [dict get $at vicm]
    set fclk [spice_number [dict get $at fclk]]
    set cload [dict get $at cload]
    set netlist [file join $hacora::root build netlist $cell.spice]
    if {![file readable $netlist]} {
        error "hacora: no schematic netlist $netlist (make netlist writes it)"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib \"[hacora::model_library]\" tt\n.temp $temperature\n.param vdd=$vdd\n.option seed=1"
    close $channel

    set first [static_check [file join $folder first] $header $netlist $cell $vdd $vicm $cload]
    set output [output_check [file join $folder second] $header $netlist $cell $vdd $vicm $fclk $cload]
    set failed 0
    foreach {name result} [list "first-stage static check" $first "output static check" $output] {
        set ratio [dict get $result ratio]
        set verdict [expr {abs($ratio - 1.0) <= 0.10 ? "pass" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts [format "%s: %s, ratio %.4f (transient %.4g, .noise %.4g)" $name $verdict $ratio \
            [dict get $result transient] [dict get $result noise]]
    }
    puts [format "outputs of the second static point at %.4g V" [dict get $output level]]
    return $failed
}
