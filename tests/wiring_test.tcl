set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hacora

source [file join $root tests check.tcl]
set cases [file join $root tests cases wiring]
set work [file join $root build test wiring]
file delete -force $work
file mkdir $work

set tech [hacora::wiring::read_tech]
set kit_tech [dict get $tech path]

proc total {estimates net} {
    dict get $estimates $net total
}

proc coupling {estimates net other} {
    if {![dict exists $estimates $net couplings $other]} {
        return 0.0
    }
    dict get $estimates $net couplings $other
}

# Share of an edge's fringe field between near and far (um), as Magic counts it
proc share {capacitance near far} {
    expr {0.6366 * (atan(0.02 * $capacitance * $far) - atan(0.02 * $capacitance * $near))}
}

# TECH VALUES
# Metal 2 in the kit's tech file: area 17.5 aF/um^2, fringe 37.76 aF/um,
# sidewall 50 aF/um with 0.3 um offset, over metal 1 133.86 aF/um^2 and
# fringe onto metal 1 67.05 aF/um. The halo is 8 um.
check "default style is ngspice()" {[dict get $tech style] eq "ngspice()"}
check "metal 2 area" {[dict get $tech layers metal2 area] == 17.5}
check "metal 2 fringe" {[dict get $tech layers metal2 perimeter] == 37.76}
check "metal 2 sidewall" {[dict get $tech layers metal2 sidewall] eq {50 0.3}}
check "metal 2 over metal 1" {[dict get $tech overlap "metal2 metal1"] == 133.86}
check "metal 2 fringe onto metal 1" {[dict get $tech sideoverlap "metal2 metal1"] == 67.05}
check "metal 1 fringe onto metal 2" {[dict get $tech sideoverlap "metal1 metal2"] == 48.19}
check "halo" {[dict get $tech halo] == 8}

# HAND CALCULATIONS
# A 20 um by 0.14 um metal 2 wire alone: area and fringe all round
set alone [hacora::wiring::estimate {{metal2 a 0 0 20 0.14}} $tech]
set hand [expr {(17.5 * 20 * 0.14 + 37.76 * 2 * (20 + 0.14)) / 1000}]
near "metal 2 alone" [total $alone a] $hand 0.02
check "metal 2 alone: all to ground" {[dict get $alone a ground] == [total $alone a]}

# The same wire over a metal 1 plate of another net reaching 10 um past it:
# the area couples to the plate and so does the fringe within the halo.
set over [hacora::wiring::estimate {{metal1 g -10 -10 30 10} {metal2 a 0 0 20 0.14}} $tech]
set perimeter [expr {2 * (20 + 0.14)}]
set hand [expr {(133.86 * 20 * 0.14 + 67.05 * [share 133.86 0 8] * $perimeter) / 1000}]
near "metal 2 over metal 1: overlap and fringe" [coupling $over a g] $hand 0.02
set hand [expr {37.76 * (1 - [share 17.5 0 8]) * $perimeter / 1000}]
near "metal 2 over metal 1: fringe beyond the halo to ground" [dict get $over a ground] $hand 0.02

# Two parallel wires at the minimum spacing of 0.14 um: the sidewall
# couples them and each hides the substrate from the other's facing edge.
set pair [hacora::wiring::estimate {{metal2 a 0 0 20 0.14} {metal2 b 0 0.28 20 0.42}} $tech]
near "metal 2 pair: sidewall" [coupling $pair a b] [expr {50 * 20 / (0.14 + 0.3) / 1000}] 0.02
set hand [expr {(17.5 * 20 * 0.14 + 37.76 * (20 + 2 * 0.14 + 20 * [share 17.5 0 0.14])) / 1000}]
near "metal 2 pair: ground" [dict get $pair a ground] $hand 0.02
check "metal 2 pair: symmetric" {[coupling $pair a b] == [coupling $pair b a]}

# A near neighbour along half the wire hides a far one there. Each facing
# edge counts half, so the far one couples over the other half only.
set near_sidewall [expr {50 * 10 / (0.14 + 0.3) / 1000}]
set far_sidewall [expr {50 * 10 / (0.56 + 0.3) / 1000}]
foreach {name shapes} {
    "near first" {{metal2 a 0 0 20 0.14} {metal2 b 0 0.28 10 0.42} {metal2 c 0 0.7 20 0.84}}
    "far first" {{metal2 b 0 0.7 20 0.84} {metal2 c 0 0.28 10 0.42} {metal2 a 0 0 20 0.14}}
} {
    set estimates [hacora::wiring::estimate $shapes $tech]
    set nearest [expr {$name eq "near first" ? "b" : "c"}]
    set farthest [expr {$name eq "near first" ? "c" : "b"}]
    near "$name: the near neighbour" [coupling $estimates a $nearest] $near_sidewall 0.02
    near "$name: the far neighbour past it" [coupling $estimates a $farthest] $far_sidewall 0.02
}

# Sidewall coupling ends at the halo
set inside [hacora::wiring::estimate {{metal2 a 0 0 20 0.14} {metal2 b 0 8.13 20 8.27}} $tech]
near "neighbour 7.99 um away" [coupling $inside a b] [expr {50 * 20 / (7.99 + 0.3) / 1000}] 0.02
set outside [hacora::wiring::estimate {{metal2 a 0 0 20 0.14} {metal2 b 0 8.15 20 8.29}} $tech]
check "neighbour 8.01 um away: no coupling" {[coupling $outside a b] == 0}

# Shapes of one net that overlap count once, and a contact counts as both layers
set merged [hacora::wiring::estimate {{metal2 a 0 0 12 0.14} {metal2 a 8 0 20 0.14}} $tech]
near "overlapping shapes of one net" [total $merged a] [total $alone a] 1e-9
set via [hacora::wiring::estimate {{via1 a 0 0 0.26 0.26}} $tech]
set hand [expr {(25.78 * 0.26 * 0.26 + 4 * 0.26 * (40.57 + 37.76)) / 1000}]
check "via 1: no coupling" {[dict get $via a couplings] eq ""}
near "via 1: metal 1 area, metal 2 area hidden, both fringes" [total $via a] $hand 0.02

# REFUSALS
refuses_script "missing tech file" {hacora::wiring::read_tech [file join $work nokit.tech]} "*not found*"
set handle [open $kit_tech]
set kit_text [read $handle]
close $handle
foreach {name old new pattern} {
    "garbled tech line" "defaultareacap     allm2 metal2 17.5" "defaultareacap     allm2 metal2 seventeen"
        "*line *: 'seventeen' is not a number*"
    "short tech line" "defaultoverlap     allm2 metal2 allm1 metal1 133.86" "defaultoverlap     allm2 metal2 allm1 metal1"
        "*line *: garbled defaultoverlap line*"
    "missing tech value" " defaultsidewall    allm2 metal2      50\t0.3" ""
        "*lacks defaultsidewall for metal2*"
} {
    set first [string first $old $kit_text]
    check "$name: the line is in the kit's file" {$first >= 0}
    set changed [string replace $kit_text $first [expr {$first + [string length $old] - 1}] $new]
    set path [file join $work [string map {" " _} $name].tech]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    refuses_script $name {hacora::wiring::read_tech $path} $pattern
}

refuses_script "unknown layer" {hacora::wiring::estimate {{metal7 a 0 0 1 1}} $tech} "*unknown layer metal7*"
refuses_script "diffusion" {hacora::wiring::estimate {{ndiff a 0 0 1 1}} $tech} "*ndiff*not wiring*"
refuses_script "no area" {hacora::wiring::estimate {{metal1 a 0 0 0 1}} $tech} "*no area*"
refuses_script "not a number" {hacora::wiring::estimate {{metal1 a 0 0 one 1}} $tech} "*not a number*"
refuses_script "short by overlap" {
    hacora::wiring::estimate {{metal2 a 0 0 20 0.14} {metal2 b 10 0.1 12 1}} $tech
} "*short between nets a and b on metal2*"
refuses_script "short by abutment" {
    hacora::wiring::estimate {{metal2 b 0 0.14 20 0.28} {metal2 a 0 0 20 0.14}} $tech
} "*short between nets a and b on metal2*"
refuses_script "short through a contact" {
    hacora::wiring::estimate {{metal1 a 0 0 1 1} {via1 b 0.5 0.5 0.76 0.76}} $tech
} "*short between nets a and b on metal1*"
set apart [hacora::wiring::estimate {{metal2 a 0 0 20 0.14} {metal2 b 0 0.145 20 0.285}} $tech]
check "5 nm apart: two nets" {[dict size $apart] == 2}

# LEAVES
set finger [hacora::wiring::read_leaf [file join $cases finger.mag]]
check "finger: every shape is wiring" {[lsearch -not -regexp [lmap shape $finger {lindex $shape 0}] {^(poly|polycont|locali|viali|metal1|ndiffc)$}] < 0}
check "finger: pins" {[lsort -unique [lmap shape $finger {lindex $shape 1}]] eq {g sd1 sd2}}
check "finger: half-unit coordinates" {[lsearch -exact $finger {metal1 g 0.185 2.195 0.445 2.27}] >= 0}
check "finger: poly stub below the gate is on g" {[lsearch -exact $finger {poly g 0.14 -0.13 0.49 0.0}] >= 0}
set ring [hacora::wiring::read_leaf [file join $cases ring.mag]]
check "ring: unit 0.01 um" {[lsearch -exact $ring {metal1 tap 0.0 0.29 1.26 0.35}] >= 0}
check "ring: tap contact, no diffusion" {[lsort -unique [lmap shape $ring {lindex $shape 0}]] eq {locali metal1 psubdiffcont viali}}
set drawn [hacora::wiring::read_leaf [file join $cases gate_drawn.mag]]
check "poly over diffusion: the gate is not wiring" {[lsearch -exact $drawn {poly g 0.14 -0.13 0.49 0.0}] >= 0 &&
    [lsearch -exact $drawn {poly g 0.14 2.0 0.49 2.49}] >= 0 && [llength [lsearch -all -index 0 $drawn poly]] == 2}
check "poly over diffusion: the gate does not join the two sides" {
    [lsort -unique [lmap shape [lsearch -all -inline -index 0 $drawn ndiffc] {lindex $shape 1}]] eq {sd1 sd2}}
refuses_script "leaf with an unlabelled shape" {hacora::wiring::read_leaf [file join $cases unlabelled.mag]} \
    "leaf unlabelled: metal1 shape (0 0.6 1.26 0.7) um is in no labelled group"
refuses_script "garbled leaf" {hacora::wiring::read_leaf [file join $cases garbled.mag]} "*line 5: garbled line*"
refuses_script "two labels on one group" {hacora::wiring::read_leaf [file join $cases two_labels.mag]} "*labels tap and rail*"
refuses_script "missing leaf" {hacora::wiring::read_leaf [file join $cases nokit.mag]} "*not found*"

# COMPARISON
# The netlist holds a 3.5 fF, b 2.0 fF and the substrate 2.5 fF.
foreach {name a_total b_total worst outside} {
    "a high" 4.2 1.7 a {a vss}
    "b high" 3.0 2.4 b {b}
} {
    set estimates [dict create \
        a [dict create total $a_total ground [expr {$a_total - 1.5}] couplings {b 1.5}] \
        b [dict create total $b_total ground [expr {$b_total - 1.5}] couplings {a 1.5}] \
        vss [dict create total 0.0 ground 0.0 couplings {}]]
    set compared [hacora::wiring::compare $estimates [file join $cases compare.spice]]
    near "$name: extracted a" [dict get $compared nets a extracted] 3.5 1e-9
    near "$name: extracted b" [dict get $compared nets b extracted] 2.0 1e-9
    near "$name: substrate takes every ground" [dict get $compared nets vss estimate] [expr {$a_total + $b_total - 3.0}] 1e-9
    check "$name: worst is $worst" {[dict get $compared worst net] eq $worst}
    near "$name: worst ratio" [dict get $compared worst ratio] 1.2 1e-9
    check "$name: outside the bound $outside ([dict get $compared outside])" {[dict get $compared outside] eq $outside}
}

set compared [hacora::wiring::compare [dict remove $estimates vss] [file join $cases compare_magic.spice] VSUBS]
near "Magic's own netlist" [dict get $compared nets a extracted] 3.5 1e-9
refuses_script "unread netlist line" {hacora::wiring::compare $estimates [file join $cases compare_unread.spice]} \
    "*line 3: cannot read 'D0 a vss diode'*"
refuses_script "capacitor without a value" {hacora::wiring::compare $estimates [file join $cases compare_no_value.spice]} \
    "*line 2: cannot read capacitor*"
refuses_script "net absent from the netlist" {
    hacora::wiring::compare [dict merge $estimates {c {total 1 ground 1 couplings {}}}] [file join $cases compare.spice]
} "*net c is not in the netlist*"
refuses_script "missing netlist" {hacora::wiring::compare $estimates [file join $cases nokit.spice]} "*not found*"

# BOUND
# Every net of the netlist has 1 fF, so each estimate below is its ratio.
# The substrate's estimate takes the four grounds, 4 fF against 4 fF.
set ratios {a 0.849 b 1.151 c 0.85 d 1.15}
foreach {name order} {
    "low first" {a b c d}
    "high first" {b a d c}
} {
    set bounded {}
    foreach net $order {
        set ratio [dict get $ratios $net]
        dict set bounded $net [dict create total $ratio ground $ratio couplings {}]
    }
    dict set bounded vss [dict create total 0.0 ground 0.0 couplings {}]
    set compared [hacora::wiring::compare $bounded [file join $cases compare_bound.spice]]
    foreach {net verdict} {a outside b outside c inside d inside vss inside} {
        set figures [dict get $compared nets $net]
        check [format "%s: %s at %.3f is %s" $name $net [dict get $figures ratio] $verdict] \
            {[dict get $figures verdict] eq $verdict}
    }
    check "$name: outside is a and b ([dict get $compared outside])" {[lsort [dict get $compared outside]] eq {a b}}
    check "$name: worst is a, 0.849 being further from 1 than 1.151" {[dict get $compared worst net] eq "a"}
}
check "bound reported" {[dict get $compared bound] eq {0.85 1.15}}
set kept $hacora::wiring::bound
foreach garbled {{0.85} {0.85 high} {1.15 0.85}} {
    set hacora::wiring::bound $garbled
    refuses_script "garbled bound '$garbled'" {hacora::wiring::compare $bounded [file join $cases compare_bound.spice]} \
        "*garbled bound*"
}
set hacora::wiring::bound $kept

# MAGIC
# Each structure is painted, written to GDS, read back and extracted with the
# commands of sign-off; every net's total must agree within 1%.
source [file join $cases structures.tcl]
set magic [list magic -dnull -noconsole -rcfile [file join [hacora::pdk_root] sky130A libs.tech magic sky130A.magicrc]]
set env(HACORA_WIRING_CASES) $cases
cd $work
foreach script {paint extract} {
    if {[catch {exec -ignorestderr {*}$magic [file join $cases $script.tcl] \
            </dev/null >[file join $work $script.log] 2>@1 } message]} {
        check "Magic $script runs ($message)" 0
    }
}
foreach {cell shapes} $structures {
    set estimates [hacora::wiring::estimate $shapes $tech]
    set netlist [file join $work $cell.spice]
    if {[catch {hacora::wiring::compare $estimates $netlist VSUBS} compared]} {
        check "$cell: compared with Magic ($compared)" 0
        continue
    }
    dict for {net figures} [dict get $compared nets] {
        near "$cell: $net against Magic" [dict get $figures estimate] [dict get $figures extracted] 0.01
    }
}

finish
