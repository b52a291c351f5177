set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hacora

source [file join $root tests check.tcl]
set cases [file join $root tests cases noise]
set work [file join $root build test noise]
file delete -force $work
file mkdir $work
set boltzmann 1.380649e-23

# SYNTHETIC S-CURVES
# Expected counts of 200 decisions per level and history, rounded.
proc synthetic {sigma mean_high mean_low {count 15} {total 200}} {
    set counts {}
    foreach level [hacora::noise::levels $sigma] {
        if {[llength $counts] >= 2 * $count} break
        foreach after {0 1} mean [list $mean_low $mean_high] {
            set p [hacora::noise::lower_tail [expr {($level - $mean) / $sigma}]]
            lappend counts [list $level $after [expr {round($total * $p)}] $total]
        }
    }
    return $counts
}

foreach {name sigma mean_high mean_low} {
    positive 0.5 0.1 0.5
    negative 0.7 -0.6 -0.2
    "split reversed" 0.4 0.3 -0.1
} {
    set fit [hacora::noise::fit [synthetic $sigma $mean_high $mean_low]]
    near "$name: sigma" [dict get $fit sigma] $sigma 0.05
    near "$name: mean" [dict get $fit mean] [expr {($mean_high + $mean_low) / 2.0}] 0.05
    near "$name: hysteresis" [dict get $fit hysteresis] [expr {$mean_low - $mean_high}] 0.05
    near "$name: mean after a high decision" [dict get $fit mean_high] $mean_high 0.05
}

# Counts that ignore the history read sqrt(sigma^2 + (h/2)^2) = 0.803 mV for
# 0.69 mV and a split of 0.82 mV; the split fit reads 0.69 mV.
set split_counts [synthetic 0.69 -0.41 0.41]
set merged [dict create]
foreach entry $split_counts {
    lassign $entry level - high total
    dict incr merged "$level high" $high
    dict incr merged "$level total" $total
}
set mixed {}
foreach level [lsort -unique -real [lmap entry $split_counts {lindex $entry 0}]] {
    foreach after {0 1} {
        lappend mixed [list $level $after [dict get $merged "$level high"] [dict get $merged "$level total"]]
    }
}
near "histories mixed: one probit reads high" [dict get [hacora::noise::fit $mixed] sigma] 0.803 0.03
near "histories split: the true sigma" [dict get [hacora::noise::fit $split_counts] sigma] 0.69 0.05

refuses_script "four levels" {hacora::noise::fit [synthetic 0.5 0 0 2]} "*at least 5 levels*"
set zeros [lmap entry [synthetic 0.5 0 0] {lreplace $entry 2 2 0}]
refuses_script "all low" {hacora::noise::fit $zeros} "*every decision*low*"
set ones [lmap entry [synthetic 0.5 0 0] {lreplace $entry 2 2 [lindex $entry 3]}]
refuses_script "all high" {hacora::noise::fit $ones} "*every decision*high*"
set step [lmap entry [synthetic 0.5 0 0] {
    lreplace $entry 2 2 [expr {[lindex $entry 0] > 0 ? [lindex $entry 3] : 0}]
}]
refuses_script "a step between two levels" {hacora::noise::fit $step} "*does not converge*"
set one_history [lmap entry [synthetic 0.5 0 0] {lreplace $entry 1 1 1}]
refuses_script "one history only" {hacora::noise::fit $one_history} "*no decision follows a low*"

# COUNT FILES
set path [file join $work counts.txt]
hacora::noise::write_counts $path [synthetic 0.5 0.1 0.5]
near "count file read back" [dict get [hacora::noise::fit [hacora::noise::read_counts $path]] sigma] 0.5 0.05
refuses_script "garbled count file" {hacora::noise::read_counts [file join $cases garbled_counts.txt]} "*unparsed line 3*"
refuses_script "more high than decisions" {hacora::noise::read_counts [file join $cases overcounted.txt]} "*counts 12 high of 10*"
refuses_script "missing count file" {hacora::noise::read_counts [file join $cases absent.txt]} "*no count file*"

# 15 levels of 60 decisions in each history are 1800; one short of 900 fails.
check "900 counted decisions" {[hacora::noise::counted [synthetic 0.5 0 0 15 30]] == 900}
set short [synthetic 0.5 0 0 15 30]
lset short 0 3 29
lset short 0 2 [expr {min([lindex $short 0 2], 29)}]
refuses_script "899 counted decisions" {hacora::noise::counted $short} "*899 counted decisions, fewer than 900*"

# TALLY
# The first decision has none before it; each later one is counted under the
# decision that came before.
set counts [hacora::noise::tally {0.2 -0.2 0.2 0.2 -0.2} {1 0 1 1 0}]
check "tally after a low" {[lsearch -exact $counts {0.2 0 1 1}] >= 0}
check "tally after a high" {[lsearch -exact $counts {0.2 1 1 1}] >= 0 && [lsearch -exact $counts {-0.2 1 0 2}] >= 0}
check "tally skips the first decision" {[llength $counts] == 3}
refuses_script "tally of unequal lists" {hacora::noise::tally {0.1 0.2} {1}} "*2 levels for 1 decisions*"

# DECISIONS
# Sampled outp - outn at the falling edges: a late decision counts by its
# sign, a balanced one or a cell that leaves most cycles late fails.
lassign [hacora::noise::read_decisions [file join $cases decisions_good.txt] 4 1.2] decisions late
check "decisions by sign, late ones included" {$decisions eq {1 0 1 0} && $late == 2}
refuses_script "a balanced decision" {hacora::noise::read_decisions [file join $cases decisions_balanced.txt] 4 1.2} "*cycle 2 is undecided*"
refuses_script "three of four cycles late" {hacora::noise::read_decisions [file join $cases decisions_unresolved.txt] 4 1.2} "*3 of 4 cycles*"
refuses_script "a garbled decision file" {hacora::noise::read_decisions [file join $cases decisions_garbled.txt] 4 1.2} "*unparsed line 2*"
refuses_script "a short decision file" {hacora::noise::read_decisions [file join $cases decisions_good.txt] 5 1.2} "*4 rows where 5*"

# LEVEL ORDER
set order [hacora::noise::sequence 15 4 7]
set balanced 1
for {set block 0} {$block < 4} {incr block} {
    set part [lsort -integer [lrange $order [expr {15 * $block}] [expr {15 * $block + 14}]]]
    if {$part ne [lsort -integer [hacora::noise::sequence 15 1 1]]} {
        set balanced 0
    }
}
check "every block visits every level once" $balanced
check "the order repeats under its seed" {$order eq [hacora::noise::sequence 15 4 7]}
check "another seed gives another order" {$order ne [hacora::noise::sequence 15 4 8]}
set gaussians [hacora::noise::gaussians 20000 3]
set sum 0.0
set square 0.0
foreach value $gaussians {
    set sum [expr {$sum + $value}]
    set square [expr {$square + $value * $value}]
}
near "reset samples have unit variance" [expr {$square / 20000}] 1.0 0.03
check "reset samples have zero mean" {abs($sum / 20000) < 0.02}

# SOURCE AMPLITUDES
# kT/C of 10 fF at 27 C: sqrt(1.380649e-23 * 300.15 / 1e-14) = 0.64374 mV.
near "kT/C of 10 fF" [hacora::noise::ktc 10e-15 27] 0.64374e-3 0.001
refuses_script "kT/C of no capacitance" {hacora::noise::ktc 0 27} "*capacitance 0*"
# A 137 ps step holding sigma has 2 sigma^2 step of one-sided density:
# 1e-16 V^2/Hz needs sqrt(1e-16 / 274e-12) = 0.60412 mV.
near "trrandom sigma for 1e-16 V^2/Hz" [hacora::noise::step_sigma 1e-16 137e-12] 0.60412e-3 0.001

# BENCH INPUTS
check "250meg" {[hacora::noise::spice_number 250meg] == 2.5e8}
check "10f" {abs([hacora::noise::spice_number 10f] - 1e-14) < 1e-27}
check "1.2" {[hacora::noise::spice_number 1.2] == 1.2}
refuses_script "a garbled number" {hacora::noise::spice_number 10x} "*'10x' is not a number*"
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
refuses_script "a bench without signoff's settings" {hacora::noise::bench double_tail} "*SIGNOFF_DIR is not set*"
set env(SIGNOFF_DIR) $work
set env(SIGNOFF_HEADER) [file join $cases absent.spice]
foreach {name value} {NETLIST absent.spice VDD 1.2 TEMP 27 VICM 0.7 FCLK 250meg CLOAD 10f} {
    set env(SIGNOFF_$name) $value
}
refuses_script "a bench with a missing header" {hacora::noise::bench double_tail} "*cannot read*absent.spice*"

# REFERRED RESET SAMPLES
# 800 uS into 30 fF nodes at 30 uA per node integrate to mid-swing (0.6 V) in
# 0.6 ns, a first-stage gain of 800e-6 * 0.6e-9 / 30e-15 = 16, so fn's
# 0.37166 mV refers to 23.23 uV at the input.
set static [dict create g1 800e-6 g2 100e-6 i1 30e-6 io 200e-6 s1_in 1e-17 so 1e-23 \
    c_fn 30e-15 c_fp 30e-15 c_qn 30e-15 c_qp 30e-15 c_outp 50e-15 c_outn 50e-15]
set budget [hacora::noise::budget $static 27 1.2]
near "first-stage gain of the synthetic static case" [dict get $budget a1] 16.0 0.001
near "fn's reset sample at the input" [dict get $budget ktc_terms fn] 23.229e-6 0.001
# The outputs integrate 200 uA on 50 fF to 0.48 V in 0.12 ns, fed by
# 100 uS * 16 = 1.6 mS from the input, a gain of 1.6e-3 * 0.12e-9 / 50e-15 =
# 3.84, so outp's 0.28789 mV refers to 74.97 uV.
near "outp's reset sample at the input" [dict get $budget ktc_terms outp] 74.97e-6 0.001
near "second stage referred through g2 * gain" [dict get $budget output_density] [expr {1e-23 / (1.6e-3 ** 2)}] 0.001
# The input density 1e-17 + 1e-23 / 1.6e-3^2 = 1.390625e-17 V^2/Hz over the
# 0.6 ns integration, 2 t1 = 1.2e-9 s, with the four first-stage and the two
# output samples: sqrt(1.390625e-17 / 1.2e-9 + 4 (23.229 uV)^2 + 2 (74.97 uV)^2)
# = 0.15808 mV.
near "predicted sigma of the synthetic static case" [dict get $budget predicted] 0.15808e-3 0.001
# The inputs carry only the first-stage reset samples: sqrt(4) x 23.229 uV.
near "first-stage reset samples at the input" [dict get $budget first_ktc_sigma] 46.458e-6 0.001
# The input sources alone: sqrt(1e-17 / 1.2e-9 + 4 (23.229 uV)^2) = 0.10243 mV.
near "sigma predicted by the input sources" [dict get $budget first_predicted] 0.10243e-3 0.001
dict set static g2 -1e-6
refuses_script "a second stage of the wrong sense" {hacora::noise::budget $static 27 1.2} "*g2 = -1e-6,*"

# OUTPUT SOURCES
# A transconductance of sqrt(S / (2 step)) on a unit trrandom voltage:
# 1e-22 A^2/Hz at 137 ps is sqrt(1e-22 / 274e-12) = 0.60412 uA, and 4e-22
# twice that. A port keeps its name, vss is ground, and a node of the cell's
# own is named through the instance path.
set lines [hacora::noise::output_source_lines {{outp t2 1e-22} {outn vss 4e-22}} xdut.xcell.]
check "four source lines" {[llength $lines] == 4}
check "unit trrandom voltage" {[lindex $lines 0] eq "vnoise0 unit0 0 dc 0 trrandom(2 1.37e-10 0.5p 1 0)"}
check "outp to t2 through the instance path" {[lrange [lindex $lines 1] 0 4] eq "gnoise0 outp xdut.xcell.t2 unit0 0"}
near "outp source for 1e-22 A^2/Hz" [lindex [lindex $lines 1] 5] 0.60412e-6 0.001
check "outn to ground" {[lrange [lindex $lines 3] 0 4] eq "gnoise1 outn 0 unit1 0"}
near "outn source for 4e-22 A^2/Hz" [lindex [lindex $lines 3] 5] 1.20825e-6 0.001

# kT C of 34 fF at 27 C: sqrt(1.380649e-23 * 300.15 * 34e-15) = 11.870 aC.
near "reset charge of 34 fF" [hacora::noise::reset_charge 34e-15 27] 11.870e-18 0.001

# Each cycle's charge is a 50 ps triangle whose area is the charge times its
# Gaussian value, ending 75 ps before the rising edge (1.975 ns at 250 MHz).
set deck [hacora::noise::scurve_deck header.spice cells.spice double_tail 1.2 0.7 250e6 10f {-1 1} {0 1 0} \
    1e-4 1e-4 7 {{outp vss 1e-22}} {outp 2e-17 outn 3e-17}]
check "one charge source on each output" {[regexp -line {^ichargep 0 outp pwl\((.*)\)$} $deck -> pwlp]
    && [regexp -line {^ichargen 0 outn pwl\((.*)\)$} $deck -> pwln]}
set values [hacora::noise::gaussians 6 $hacora::noise::charge_seed]
check "first triangle at 1.85, 1.875 and 1.9 ns" {
    abs([lindex $pwlp 0] - 1.85e-9) < 1e-15 && abs([lindex $pwlp 2] - 1.875e-9) < 1e-15
    && abs([lindex $pwlp 4] - 1.9e-9) < 1e-15 && [lindex $pwlp 1] == 0 && [lindex $pwlp 5] == 0}
near "outp charge of the first cycle" [expr {[lindex $pwlp 3] * 25e-12}] [expr {2e-17 * [lindex $values 0]}] 0.001
near "outn charge of the second cycle" [expr {[lindex $pwln 9] * 25e-12}] [expr {3e-17 * [lindex $values 3]}] 0.001
check "second triangle one period later" {abs([lindex $pwlp 6] - 5.85e-9) < 1e-15}

# CROSSING LEVEL
# The outputs' mean level when fn and fp cross vdd/2, inside the supply
set crossing [hacora::noise::crossing_values [hacora::read_text [file join $cases crossing_good.txt] "no case"] 1.2 good]
near "mean level of outp and outn" [dict get $crossing level] 0.46 0.001
refuses_script "outputs above the supply" {
    hacora::noise::crossing_values [hacora::read_text [file join $cases crossing_high.txt] "no case"] 1.2 high} "*pass 1.245 V*outside the supply*"
refuses_script "outputs below ground" {
    hacora::noise::crossing_values [hacora::read_text [file join $cases crossing_low.txt] "no case"] 1.2 low} "*pass -0.004 V*outside the supply*"
refuses_script "a crossing run without outn" {
    hacora::noise::crossing_values [hacora::read_text [file join $cases crossing_short.txt] "no case"] 1.2 short} "*printed no hx_outn*"

# MR and latch devices on the outputs, with drain and source in either order
set devices [dict create xmr {outp fn vss n} xlatchp {t2 outn outp p} xlatchn {outp outn vss n} \
    xtail {t2 clkb vdd p} xinput {fn inp tn n}]
set found [lsort [hacora::noise::output_devices $devices]]
check "MR, latch nfet and latch pfet found" {$found eq {{xlatchn outp vss} {xlatchp outp t2} {xmr outp vss}}}
refuses_script "a reset switch on an output" {
    hacora::noise::output_devices [dict merge $devices {xreset {outp clk vss n}}]} "*xreset of group reset and clock sits on an output*"
refuses_script "a latch device from output to output" {
    hacora::noise::output_devices [dict merge $devices {xshort {outp outn outn n}}]} "*xshort of group latch joins outp and outn*"
refuses_script "no MR or latch device" {hacora::noise::output_devices {xinput {fn inp tn n}}} "*no MR or latch device on an output*"

# The second static point's log: each device's total over the band, the
# parts of a device ignored, and two devices on one output and node summed.
set text [hacora::read_text [file join $cases output_point.txt] "no case"]
set sources [hacora::noise::output_sources $text $devices 1e9]
check "one source for each output and node" {[llength $sources] == 2 && [lindex $sources 0 0] eq "outp" && [lindex $sources 1 1] eq "vss"}
near "outp to t2" [lindex $sources 0 2] 3e-24 0.001
near "outp to vss, MR and latch nfet summed" [lindex $sources 1 2] 5e-24 0.001
foreach {name file pattern} {
    "no device block" output_point_unmarked.txt "*no 'hacora output devices'*"
    "a garbled figure" output_point_garbled.txt "*printed 2.0e-15x for xmr*"
    "a device without noise" output_point_short.txt "*gives no noise for xlatchn*"
} {
    set text [hacora::read_text [file join $cases $file] "no case"]
    refuses_script $name {hacora::noise::output_sources $text $devices 1e9} $pattern
}
finish
