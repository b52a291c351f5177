namespace eval hacora::wiring {
    namespace export read_tech estimate read_leaf compare

    # Layers of the estimate, each with the layers it stands for. A contact
    # stands for the wiring layers it joins; a diffusion contact for its
    # local interconnect only.
    variable standing {
        poly poly locali locali metal1 metal1 metal2 metal2 metal3 metal3
        metal4 metal4 metal5 metal5 nwell nwell
        polycont {poly locali} viali {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
        ndiffc locali pdiffc locali psubdiffcont locali nsubdiffcont locali
    }
    variable wires {poly locali metal1 metal2 metal3 metal4 metal5}
    variable wells {nwell}

    # Diffusion and devices, which carry no wiring capacitance of their own
    # in Magic's extraction because the device models carry it, and the
    # p-well, which is the substrate.
    variable devices {
        ndiff pdiff psubdiff nsubdiff nmos pmos nmoslvt pmoslvt pmoshvt
        pmosmvt nnmos mvnmos mvpmos mvndiff mvpdiff pwell
    }

    # Magic's own constant: the fringe field of an edge falls off as
    # atan(0.02 * C * d), C the overlap capacitance in aF/um^2 of the two
    # layers (or the area capacitance, towards the substrate) and d in um.
    variable fringe_multiplier 0.02
    variable nm_per_um 1000
    variable bucket 2000              ;# nm, side of a spatial index bucket
    variable bound {0.85 1.15}        ;# estimate over extraction, inclusive
}

# TECH FILE

proc hacora::wiring::tech_lines {path} {
    set text [hacora::read_text $path "tech file $path not found"]
    set lines {}
    set number 0
    set pending ""
    set pending_number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        if {$pending_number == 0} {
            set pending_number $number
        }
        if {[string index [string trimright $line] end] eq "\\"} {
            append pending [string range [string trimright $line] 0 end-1] " "
            continue
        }
        append pending $line
        if {[string trim $pending] ne ""} {
            lappend lines $pending_number [regexp -all -inline {\S+} $pending]
        }
        set pending ""
        set pending_number 0
    }
    return $lines
}

# Words of each top-level section, as {number words} pairs
proc hacora::wiring::tech_sections {path} {
    set sections [dict create]
    set current ""
    foreach {number words} [tech_lines $path] {
        if {$current eq ""} {
            if {[llength $words] != 1} {
                error "tech file $path, line $number: expected a section name, found '[join $words]'"
            }
            set current [lindex $words 0]
            dict set sections $current {}
            continue
        }
        if {$words eq "end"} {
            set current ""
            continue
        }
        dict lappend sections $current $number $words
    }
    if {$current ne ""} {
        error "tech file $path: section $current has no end"
    }
    return $sections
}

proc hacora::wiring::number_word {path number word} {
    if {![string is double -strict $word]} {
        error "tech file $path, line $number: '$word' is not a number"
    }
    return $word
}

proc hacora::wiring::read_tech {{path ""}} {
    variable wires
    variable wells
    if {$path eq ""} {
        set path [file join [hacora::pdk_root] sky130A libs.tech magic sky130A.tech]
    }
    set sections [tech_sections $path]
    foreach name {types aliases contact extract} {
        if {![dict exists $sections $name]} {
            error "tech file $path has no $name section"
        }
    }

    # types: every name of a type, its plane and its first name
    set canonical [dict create]
    set plane_of [dict create]
    foreach {number words} [dict get $sections types] {
        if {[llength $words] != 2} {
            error "tech file $path, line $number: garbled type line '[join $words]'"
        }
        lassign $words plane names
        set plane [string trimleft $plane -]
        set names [split $names ,]
        foreach name $names {
            dict set canonical $name [lindex $names 0]
        }
        dict set plane_of [lindex $names 0] $plane
    }

    # contacts: the types each one joins
    set residues [dict create]
    foreach {number words} [dict get $sections contact] {
        if {[llength $words] < 3} continue
        set contact [lindex $words 0]
        if {![dict exists $canonical $contact]} continue
        set joined {}
        foreach name [lrange $words 1 end] {
            if {[dict exists $canonical $name]} {
                lappend joined [dict get $canonical $name]
            }
        }
        dict set residues [dict get $canonical $contact] $joined
    }

    set aliases [dict create]
    foreach {number words} [dict get $sections aliases] {
        if {[llength $words] != 2} {
            error "tech file $path, line $number: garbled alias line '[join $words]'"
        }
        dict set aliases [lindex $words 0] [split [lindex $words 1] ,]
    }

    # extract: the first style, in its first variant, is Magic's default
    set style ""
    set active 0
    set values [dict create overlap {} sideoverlap {} layers {} planeorder {}]
    foreach {number words} [dict get $sections extract] {
        set keyword [lindex $words 0]
        set arguments [lrange $words 1 end]
        if {$keyword eq "style"} {
            if {$style ne ""} break
            if {[llength $arguments] == 3 && [lindex $arguments 1] eq "variants"} {
                set style [lindex $arguments 0]
                set variant [lindex [split [lindex $arguments 2] ,] 0]
            } elseif {[llength $arguments] == 1} {
                set style [lindex $arguments 0]
                set variant ""
            } else {
                error "tech file $path, line $number: garbled style line '[join $words]'"
            }
            dict set values style $style$variant
            set active 1
            continue
        }
        if {$style eq ""} continue
        if {$keyword eq "variants"} {
            if {[llength $arguments] != 1} {
                error "tech file $path, line $number: garbled variants line '[join $words]'"
            }
            set listed [split [lindex $arguments 0] ,]
            set active [expr {$variant eq "" || $variant in $listed || "*" in $listed}]
            continue
        }
        if {!$active} continue
        switch -- $keyword {
            units {
                if {$arguments ni {microns um}} {
                    error "tech file $path, line $number: units must be microns, found '[join $arguments]'"
                }
                dict set values units microns
            }
            sidehalo {
                if {[llength $arguments] != 1} {
                    error "tech file $path, line $number: garbled sidehalo line '[join $words]'"
                }
                dict set values halo [number_word $path $number [lindex $arguments 0]]
            }
            planeorder {
                if {[llength $arguments] != 2 || ![string is integer -strict [lindex $arguments 1]]} {
                    error "tech file $path, line $number: garbled planeorder line '[join $words]'"
                }
                dict set values planeorder [lindex $arguments 0] [lindex $arguments 1]
            }
            defaultareacap - defaultperimeter {
                if {[llength $arguments] ni {3 5}} {
                    error "tech file $path, line $number: garbled $keyword line '[join $words]'"
                }
                set value [number_word $path $number [lindex $arguments end]]
                set key [dict get {defaultareacap area defaultperimeter perimeter} $keyword]
                foreach layer [tech_types $canonical $aliases $residues $plane_of \
                        [lindex $arguments 0] [lindex $arguments 1]] {
                    dict set values layers $layer $key $value
                }
            }
            defaultsidewall {
                if {[llength $arguments] ni {3 4}} {
                    error "tech file $path, line $number: garbled defaultsidewall line '[join $words]'"
                }
                set value [number_word $path $number [lindex $arguments 2]]
                set offset 0.0
                if {[llength $arguments] == 4} {
                    set offset [number_word $path $number [lindex $arguments 3]]
                }
                foreach layer [tech_types $canonical $aliases $residues $plane_of \
                        [lindex $arguments 0] [lindex $arguments 1]] {
                    dict set values layers $layer sidewall [list $value $offset]
                }
            }
            defaultoverlap - defaultsideoverlap {
                if {[llength $arguments] != 5} {
                    error "tech file $path, line $number: garbled $keyword line '[join $words]'"
                }
                set value [number_word $path $number [lindex $arguments 4]]
                set key [string range $keyword 7 end]
                set layers [tech_types $canonical $aliases $residues $plane_of \
                        [lindex $arguments 0] [lindex $arguments 1]]
                set others [tech_types $canonical $aliases $residues $plane_of \
                        [lindex $arguments 2] [lindex $arguments 3]]
                foreach layer $layers {
                    foreach other $others {
                        # Magic keeps the first overlap of a pair and adds up sideoverlaps
                        if {$key eq "overlap"} {
                            if {![dict exists $values overlap "$layer $other"]} {
                                dict set values overlap "$layer $other" $value
                            }
                        } else {
                            set sum $value
                            if {[dict exists $values sideoverlap "$layer $other"]} {
                                set sum [expr {$sum + [dict get $values sideoverlap "$layer $other"]}]
                            }
                            dict set values sideoverlap "$layer $other" $sum
                        }
                    }
                }
            }
        }
    }
    if {$style eq ""} {
        error "tech file $path has no extract style"
    }
    set style [dict get $values style]

    # CHECKS
    foreach key {units halo} {
        if {![dict exists $values $key]} {
            error "tech file $path lacks [dict get {units units halo sidehalo} $key] in extract style $style"
        }
    }
    set tech [dict create path $path style [dict get $values style] \
            halo [dict get $values halo] layers {} overlap {} sideoverlap {}]
    set order [dict get $values planeorder]
    foreach layer [concat $wires $wells] {
        if {![dict exists $plane_of $layer]} {
            error "tech file $path has no type $layer"
        }
        set plane [dict get $plane_of $layer]
        if {![dict exists $order $plane]} {
            error "tech file $path lacks planeorder for plane $plane"
        }
        set needed {area}
        if {$layer in $wires} {
            set needed {area perimeter sidewall}
        }
        set entry [dict create plane $plane order [dict get $order $plane]]
        foreach key $needed {
            set line [dict get {area defaultareacap perimeter defaultperimeter sidewall defaultsidewall} $key]
            if {![dict exists $values layers $layer $key]} {
                error "tech file $path lacks $line for $layer in extract style $style"
            }
            dict set entry $key [dict get $values layers $layer $key]
        }
        dict set tech layers $layer $entry
    }
    foreach layer $wires {
        foreach other [concat $wires $wells] {
            set above [dict get $tech layers $layer order]
            set below [dict get $tech layers $other order]
            if {$above == $below} continue
            if {$above > $below} {
                if {![dict exists $values overlap "$layer $other"]} {
                    error "tech file $path lacks defaultoverlap of $layer over $other in extract style $style"
                }
                dict set tech overlap "$layer $other" [dict get $values overlap "$layer $other"]
            }
            if {![dict exists $values sideoverlap "$layer $other"]} {
                error "tech file $path lacks defaultsideoverlap of $layer to $other in extract style $style"
            }
            dict set tech sideoverlap "$layer $other" [dict get $values sideoverlap "$layer $other"]
        }
    }
    return $tech
}

# The layers of the estimate named by a Magic type list on a plane
proc hacora::wiring::tech_types {canonical aliases residues plane_of list plane} {
    variable wires
    variable wells
    set found {}
    foreach type [expand_types $canonical $aliases $residues $list 0] {
        if {$type in [concat $wires $wells] && [dict get $plane_of $type] eq $plane} {
            lappend found $type
        }
    }
    return [lsort -unique $found]
}

proc hacora::wiring::expand_types {canonical aliases residues list depth} {
    if {$depth > 20} {
        error "tech file aliases nest too deeply at '$list'"
    }
    set types {}
    foreach word [split $list ,] {
        set word [lindex [split $word /] 0]
        set star [expr {[string index $word 0] eq "*"}]
        set name [string trimleft $word *]
        if {[dict exists $aliases $name]} {
            lappend types {*}[expand_types $canonical $aliases $residues \
                    [join [dict get $aliases $name] ,] [expr {$depth + 1}]]
        } elseif {[dict exists $canonical $name]} {
            set type [dict get $canonical $name]
            lappend types $type
            if {$star} {
                dict for {contact joined} $residues {
                    if {$type in $joined} {
                        lappend types $contact
                    }
                }
            }
        }
    }
    return $types
}

# GEOMETRY
# Rectangles are {x1 y1 x2 y2} in nm. An edge is {side position from to}:
# side n, s, e or w is the outward side, position the coordinate of its line.

proc hacora::wiring::subtract {rect cut} {
    lassign $rect x1 y1 x2 y2
    lassign $cut cx1 cy1 cx2 cy2
    if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
        return [list $rect]
    }
    set pieces {}
    if {$cy1 > $y1} {
        lappend pieces [list $x1 $y1 $x2 $cy1]
    }
    if {$cy2 < $y2} {
        lappend pieces [list $x1 $cy2 $x2 $y2]
    }
    set low [expr {max($y1, $cy1)}]
    set high [expr {min($y2, $cy2)}]
    if {$cx1 > $x1} {
        lappend pieces [list $x1 $low $cx1 $high]
    }
    if {$cx2 < $x2} {
        lappend pieces [list $cx2 $low $x2 $high]
    }
    return $pieces
}

proc hacora::wiring::intersection {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc hacora::wiring::union_intervals {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# Parts of the intervals a not covered by the intervals b (both unions)
proc hacora::wiring::interval_difference {a b} {
    set parts {}
    foreach interval $a {
        set pieces [list $interval]
        foreach cut $b {
            lassign $cut cut_low cut_high
            set next {}
            foreach piece $pieces {
                lassign $piece low high
                if {$cut_high <= $low || $cut_low >= $high} {
                    lappend next $piece
                    continue
                }
                if {$cut_low > $low} {
                    lappend next [list $low $cut_low]
                }
                if {$cut_high < $high} {
                    lappend next [list $cut_high $high]
                }
            }
            set pieces $next
        }
        lappend parts {*}$pieces
    }
    return $parts
}

# The union of rectangles as disjoint rectangles and its boundary edges,
# by horizontal bands as Magic's tiles are.
proc hacora::wiring::merge {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set merged {}
    set edges {}
    set open [dict create]
    set previous {}
    set previous_top ""
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set intervals {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $low && $y2 >= $high} {
                lappend intervals [list $x1 $x2]
            }
        }
        set intervals [union_intervals $intervals]

        # horizontal edges at the foot of this band
        foreach part [interval_difference $previous $intervals] {
            lappend edges [list n $low {*}$part]
        }
        foreach part [interval_difference $intervals $previous] {
            lappend edges [list s $low {*}$part]
        }

        # rectangles, grown upward while their interval repeats
        set still [dict create]
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set still $interval [dict get $open $interval]
            } else {
                dict set still $interval $low
            }
        }
        dict for {interval bottom} $open {
            if {![dict exists $still $interval]} {
                lappend merged [list [lindex $interval 0] $bottom [lindex $interval 1] $low]
            }
        }
        set open $still
        set previous $intervals
    }
    set top [lindex $ys end]
    dict for {interval bottom} $open {
        lappend merged [list [lindex $interval 0] $bottom [lindex $interval 1] $top]
    }
    foreach part $previous {
        lappend edges [list n $top {*}$part]
    }
    foreach rect $merged {
        lassign $rect x1 y1 x2 y2
        lappend edges [list w $x1 $y1 $y2] [list e $x2 $y1 $y2]
    }
    return [list $merged $edges]
}

# SPATIAL INDEX
# One per layer: rectangles with their nets in buckets of a fixed size.

proc hacora::wiring::index_build {entries} {
    variable bucket
    set index [dict create entries $entries buckets {}]
    set buckets [dict create]
    set id 0
    foreach entry $entries {
        lassign [lindex $entry 1] x1 y1 x2 y2
        for {set i [expr {$x1 / $bucket}]} {$i <= ($x2 - 1) / $bucket} {incr i} {
            for {set j [expr {$y1 / $bucket}]} {$j <= ($y2 - 1) / $bucket} {incr j} {
                dict lappend buckets "$i $j" $id
            }
        }
        incr id
    }
    dict set index buckets $buckets
    return $index
}

# Entries {net rect} whose rectangles meet the box: overlapping it, or with
# touch set, also touching it
proc hacora::wiring::index_query {index box {touch 0}} {
    variable bucket
    lassign $box bx1 by1 bx2 by2
    set buckets [dict get $index buckets]
    set entries [dict get $index entries]
    set ids {}
    for {set i [expr {($bx1 - 1) / $bucket}]} {$i <= $bx2 / $bucket} {incr i} {
        for {set j [expr {($by1 - 1) / $bucket}]} {$j <= $by2 / $bucket} {incr j} {
            if {[dict exists $buckets "$i $j"]} {
                lappend ids {*}[dict get $buckets "$i $j"]
            }
        }
    }
    set found {}
    foreach id [lsort -integer -unique $ids] {
        set entry [lindex $entries $id]
        lassign [lindex $entry 1] x1 y1 x2 y2
        if {$touch} {
            if {$x1 > $bx2 || $x2 < $bx1 || $y1 > $by2 || $y2 < $by1} continue
        } elseif {$x1 >= $bx2 || $x2 <= $bx1 || $y1 >= $by2 || $y2 <= $by1} {
            continue
        }
        lappend found $entry
    }
    return $found
}

# EDGE FRAME
# Coordinates along an edge (u) and away from it (v)

proc hacora::wiring::frame {edge rect} {
    lassign $edge side position
    lassign $rect x1 y1 x2 y2
    switch -- $side {
        n {return [list $x1 $x2 [expr {$y1 - $position}] [expr {$y2 - $position}]]}
        s {return [list $x1 $x2 [expr {$position - $y2}] [expr {$position - $y1}]]}
        e {return [list $y1 $y2 [expr {$x1 - $position}] [expr {$x2 - $position}]]}
        w {return [list $y1 $y2 [expr {$position - $x2}] [expr {$position - $x1}]]}
    }
}

proc hacora::wiring::unframe {edge u1 u2 v1 v2} {
    lassign $edge side position
    switch -- $side {
        n {return [list $u1 [expr {$position + $v1}] $u2 [expr {$position + $v2}]]}
        s {return [list $u1 [expr {$position - $v2}] $u2 [expr {$position - $v1}]]}
        e {return [list [expr {$position + $v1}] $u1 [expr {$position + $v2}] $u2]}
        w {return [list [expr {$position - $v2}] $u1 [expr {$position - $v1}] $u2]}
    }
}

# Fraction of an edge's fringe field that falls between the distances near
# and far (nm) from it
proc hacora::wiring::fringe {multiplier near far} {
    variable nm_per_um
    set scale [expr {$multiplier / $nm_per_um}]
    return [expr {0.6366 * (atan($scale * $far) - atan($scale * $near))}]
}

# ESTIMATE

proc hacora::wiring::estimate {shapes tech} {
    variable standing
    variable wires
    variable devices
    variable nm_per_um
    variable fringe_multiplier

    # shapes by layer and net, contacts as the layers they join
    set drawn [dict create]
    foreach shape $shapes {
        if {[llength $shape] != 6} {
            error "shape '$shape' is not {layer net x1 y1 x2 y2}"
        }
        lassign $shape layer net x1 y1 x2 y2
        if {$layer in $devices} {
            error "layer $layer of shape '$shape' is not wiring: diffusion and devices carry no wiring capacitance"
        }
        if {![dict exists $standing $layer]} {
            error "unknown layer $layer in shape '$shape'"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "coordinate '$value' of shape '$shape' is not a number"
            }
        }
        set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $nm_per_um)}}]
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "shape '$shape' has no area"
        }
        foreach residue [dict get $standing $layer] {
            set rects {}
            if {[dict exists $drawn $residue $net]} {
                set rects [dict get $drawn $residue $net]
            }
            dict set drawn $residue $net [linsert $rects end $rect]
        }
    }

    # merged regions, their edges and the shorts
    set regions [dict create]
    set edges [dict create]
    set indexes [dict create]
    dict for {layer nets} $drawn {
        set entries {}
        dict for {net rects} $nets {
            lassign [merge $rects] merged boundary
            foreach rect $merged {
                lappend entries [list $net $rect]
            }
            foreach edge $boundary {
                dict lappend edges $layer [list $net $edge]
            }
        }
        dict set regions $layer $entries
        set index [index_build $entries]
        dict set indexes $layer $index
        foreach entry $entries {
            lassign $entry net rect
            foreach other [index_query $index $rect 1] {
                if {[lindex $other 0] ne $net} {
                    lassign $rect x1 y1
                    error [format "short between nets %s and %s on %s near (%.3f, %.3f) um" \
                            {*}[lsort [list $net [lindex $other 0]]] $layer \
                            [expr {double($x1) / $nm_per_um}] [expr {double($y1) / $nm_per_um}]]
                }
            }
        }
    }

    set layers [dict get $tech layers]
    set order [lsort -integer -decreasing -unique [lmap {layer entry} $layers {dict get $entry order}]]
    set ground [dict create]
    set couple [dict create]
    dict for {layer nets} $drawn {
        dict for {net rects} $nets {
            dict set ground $net 0.0
        }
    }
    set area_scale [expr {1.0 / $nm_per_um / $nm_per_um}]
    set length_scale [expr {1.0 / $nm_per_um}]
    set halo [expr {round([dict get $tech halo] * $nm_per_um)}]

    # AREA
    # Each part of a region sees the nearest shape below it, or the substrate.
    dict for {layer entries} $regions {
        set own [dict get $layers $layer order]
        set area_cap [dict get $layers $layer area]
        set below {}
        foreach level $order {
            if {$level >= $own} continue
            foreach {other entry} $layers {
                if {[dict get $entry order] == $level && [dict exists $regions $other]} {
                    lappend below $other
                }
            }
        }
        foreach entry $entries {
            lassign $entry net rect
            set open [list $rect]
            foreach other $below {
                set index [dict get $indexes $other]
                foreach target [index_query $index $rect] {
                    lassign $target target_net target_rect
                    set next {}
                    foreach piece $open {
                        set common [intersection $piece $target_rect]
                        if {$common eq ""} {
                            lappend next $piece
                            continue
                        }
                        if {$target_net ne $net} {
                            lassign $common x1 y1 x2 y2
                            add_couple couple $net $target_net \
                                    [expr {[dict get $tech overlap "$layer $other"] * ($x2 - $x1) * ($y2 - $y1) * $area_scale}]
                        }
                        lappend next {*}[subtract $piece $target_rect]
                    }
                    set open $next
                }
            }
            set exposed 0
            foreach piece $open {
                lassign $piece x1 y1 x2 y2
                incr exposed [expr {($x2 - $x1) * ($y2 - $y1)}]
            }
            dict set ground $net [expr {[dict get $ground $net] + $area_cap * $exposed * $area_scale}]
        }
    }

    # EDGES
    foreach layer $wires {
        if {![dict exists $edges $layer]} continue
        set own [dict get $layers $layer order]
        set perimeter [dict get $layers $layer perimeter]
        lassign [dict get $layers $layer sidewall] sidewall offset
        set offset [expr {round($offset * $nm_per_um)}]
        set substrate_multiplier [expr {$fringe_multiplier * [dict get $layers $layer area]}]
        set index [dict get $indexes $layer]

        # other layers and, for each, the layers between that shield it
        set targets {}
        dict for {other entry} $layers {
            if {![dict exists $regions $other]} continue
            set level [dict get $entry order]
            if {$level == $own || ![dict exists $tech sideoverlap "$layer $other"]} continue
            set shields {}
            dict for {shield shield_entry} $layers {
                set between [dict get $shield_entry order]
                if {[dict exists $regions $shield] && $between > min($own, $level) && $between < max($own, $level)} {
                    lappend shields $shield
                }
            }
            set overlap [expr {$level < $own ? [dict get $tech overlap "$layer $other"] : [dict get $tech overlap "$other $layer"]}]
            lappend targets [list $other [expr {$level < $own}] [dict get $tech sideoverlap "$layer $other"] \
                    [expr {$fringe_multiplier * $overlap}] $shields]
        }

        foreach item [dict get $edges $layer] {
            lassign $item net edge
            lassign $edge side position from to
            dict set ground $net [expr {[dict get $ground $net] + $perimeter * ($to - $from) * $length_scale}]

            # the nearest shape of this layer in front of each part of the edge
            set facing {}
            set cuts [list $from $to]
            foreach neighbour [index_query $index [unframe $edge $from $to 0 $halo]] {
                lassign [frame $edge [lindex $neighbour 1]] u1 u2 v1 v2
                if {$v1 <= 0 || $v1 >= $halo || $u1 >= $to || $u2 <= $from} continue
                lappend facing [list [lindex $neighbour 0] $u1 $u2 $v1]
                lappend cuts [expr {max($u1, $from)}] [expr {min($u2, $to)}]
            }
            set pieces {}
            set cuts [lsort -integer -unique $cuts]
            foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
                set nearest ""
                foreach candidate $facing {
                    lassign $candidate - u1 u2 v1
                    if {$u1 <= $low && $u2 >= $high && ($nearest eq "" || $v1 < [lindex $nearest 3])} {
                        set nearest $candidate
                    }
                }
                if {[llength $pieces] && [lindex $pieces end 2] eq $nearest && [lindex $pieces end 1] == $low} {
                    lset pieces end 1 $high
                } else {
                    lappend pieces [list $low $high $nearest]
                }
            }

            foreach piece $pieces {
                lassign $piece low high nearest
                set length [expr {$high - $low}]
                set depth $halo
                if {$nearest ne ""} {
                    lassign $nearest neighbour_net - - depth

                    # Each of the two facing edges counts half of the sidewall capacitance.
                    if {$neighbour_net ne $net} {
                        add_couple couple $net $neighbour_net \
                                [expr {0.5 * $sidewall * $length / double($depth + $offset)}]
                    }

                    # The neighbour hides the substrate from the fringe beyond it.
                    set hidden [expr {1.0 - [fringe $substrate_multiplier 0 $depth]}]
                    dict set ground $net [expr {[dict get $ground $net] - $perimeter * $hidden * $length * $length_scale}]
                }

                # fringe onto the shapes of other layers in front of the edge
                set area [unframe $edge $low $high 0 $depth]
                foreach target $targets {
                    lassign $target other downward side_cap multiplier shields
                    foreach found [index_query [dict get $indexes $other] $area] {
                        lassign $found target_net target_rect
                        set clip [intersection $target_rect $area]
                        lassign [frame $edge $clip] u1 u2 near far
                        set near [expr {max($near, 0)}]
                        set span [expr {$u2 - $u1}]
                        set seen [fringe $multiplier $near $far]
                        set substrate_seen [fringe $substrate_multiplier $near $far]

                        # parts hidden by layers in between
                        set open [list $clip]
                        set hidden 0.0
                        set substrate_hidden 0.0
                        foreach shield $shields {
                            foreach blocker [index_query [dict get $indexes $shield] $clip] {
                                set next {}
                                foreach part $open {
                                    set common [intersection $part [lindex $blocker 1]]
                                    if {$common eq ""} {
                                        lappend next $part
                                        continue
                                    }
                                    lassign [frame $edge $common] c1 c2 c_near c_far
                                    set share [expr {double($c2 - $c1) / $span}]
                                    set hidden [expr {$hidden + $share * [fringe $multiplier $c_near $c_far]}]
                                    set substrate_hidden [expr {$substrate_hidden + $share * [fringe $substrate_multiplier $c_near $c_far]}]
                                    lappend next {*}[subtract $part [lindex $blocker 1]]
                                }
                                set open $next
                            }
                        }

                        if {$target_net ne $net} {
                            add_couple couple $net $target_net [expr {$side_cap * ($seen - $hidden) * $span * $length_scale}]
                        } else {
                            set substrate_hidden 0.0
                        }
                        if {$downward} {
                            dict set ground $net [expr {[dict get $ground $net] - $perimeter * ($substrate_seen - $substrate_hidden) * $span * $length_scale}]
                        }
                    }
                }
            }
        }
    }

    # RESULT in fF
    set result [dict create]
    dict for {net attofarads} $ground {
        set femtofarads [expr {$attofarads / 1000.0}]
        dict set result $net [dict create total $femtofarads ground $femtofarads couplings {}]
    }
    dict for {pair attofarads} $couple {
        lassign $pair a b
        set femtofarads [expr {$attofarads / 1000.0}]
        foreach {net other} [list $a $b $b $a] {
            dict set result $net couplings $other $femtofarads
            dict set result $net total [expr {[dict get $result $net total] + $femtofarads}]
        }
    }
    return $result
}

# Couplings in aF, by sorted pair of nets
proc hacora::wiring::add_couple {name a b attofarads} {
    upvar 1 $name couple
    set pair [lsort [list $a $b]]
    if {[dict exists $couple $pair]} {
        set attofarads [expr {$attofarads + [dict get $couple $pair]}]
    }
    dict set couple $pair $attofarads
}

# COMPARISON WITH AN EXTRACTED NETLIST

# A SPICE number with its scale suffix, in fF
proc hacora::wiring::femtofarads {word} {
    set scales {t 1e27 g 1e24 meg 1e21 k 1e18 m 1e12 u 1e9 n 1e6 p 1e3 f 1.0 a 1e-3}
    set word [string tolower $word]
    if {[string is double -strict $word]} {
        return [expr {$word * 1e15}]
    }
    if {![regexp {^([-+0-9.e]+?)(meg|[tgkmunpfa])[a-z]*$} $word - mantissa suffix] ||
            ![string is double -strict $mantissa]} {
        return ""
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Sum of the capacitors on each net of a SPICE netlist, in fF. Magic's
# substrate node VSUBS is counted as the substrate net.
proc hacora::wiring::netlist_totals {path substrate} {
    set text [hacora::read_text $path "netlist $path not found"]

    # continuation lines joined
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist $path, line $number: continuation without a card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set totals [dict create]
    foreach card $cards {
        lassign $card number line
        set dollar [string first \$ $line]
        if {$dollar >= 0} {
            set line [string range $line 0 [expr {$dollar - 1}]]
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first in {.subckt .ends .end .global .option .options}} continue
        switch -- [string index $first 0] {
            x - m - r continue
            c {
                if {[llength $words] != 4} {
                    error "netlist $path, line $number: cannot read capacitor '$line'"
                }
                lassign $words - a b value
                set capacitance [femtofarads $value]
                if {$capacitance eq ""} {
                    error "netlist $path, line $number: cannot read value '$value'"
                }
                set nets {}
                foreach node [list $a $b] {
                    lappend nets [expr {$node eq "VSUBS" ? $substrate : $node}]
                }
                lassign $nets a b
                if {$a eq $b} continue
                foreach node [list $a $b] {
                    set sum $capacitance
                    if {[dict exists $totals $node]} {
                        set sum [expr {$sum + [dict get $totals $node]}]
                    }
                    dict set totals $node $sum
                }
            }
            default {
                error "netlist $path, line $number: cannot read '$line'"
            }
        }
    }
    return $totals
}

# Every estimated net against the extracted netlist: estimate and extracted
# totals in fF, their ratio and its verdict against the bound, the nets
# outside the bound, and the worst ratio. The substrate is the net that the
# substrate is tied to, so its estimate takes every net's ground.
proc hacora::wiring::compare {estimates netlist_path {substrate vss}} {
    variable bound
    if {[llength $bound] != 2 || ![string is double -strict [lindex $bound 0]]
            || ![string is double -strict [lindex $bound 1]] || [lindex $bound 0] >= [lindex $bound 1]} {
        error "wiring: garbled bound '$bound'"
    }
    lassign $bound low high
    set totals [netlist_totals $netlist_path $substrate]
    set nets [dict create]
    set outside {}
    set worst {}
    dict for {net figures} $estimates {
        if {$net eq $substrate} {
            set estimate 0.0
            dict for {other other_figures} $estimates {
                if {$other ne $substrate} {
                    set estimate [expr {$estimate + [dict get $other_figures ground]}]
                }
            }
            dict for {other capacitance} [dict get $figures couplings] {
                set estimate [expr {$estimate + $capacitance}]
            }
        } else {
            set estimate [dict get $figures total]
        }
        if {![dict exists $totals $net]} {
            error "net $net is not in the netlist $netlist_path"
        }
        set extracted [dict get $totals $net]
        if {$extracted <= 0} {
            error "net $net has no capacitance in the netlist $netlist_path"
        }
        set ratio [expr {$estimate / $extracted}]
        set verdict [expr {$ratio >= $low && $ratio <= $high ? "inside" : "outside"}]
        if {$verdict eq "outside"} {
            lappend outside $net
        }
        dict set nets $net [dict create estimate $estimate extracted $extracted ratio $ratio verdict $verdict]
        set distance [expr {abs(log($ratio))}]
        if {$worst eq "" || $distance > [lindex $worst 2]} {
            set worst [list $net $ratio $distance]
        }
    }
    if {$worst eq ""} {
        error "no estimated net to compare"
    }
    return [dict create nets $nets outside $outside bound $bound \
        worst [dict create net [lindex $worst 0] ratio [lindex $worst 1]]]
}

# LEAVES

namespace eval hacora::wiring {
    # Layers of a leaf and the conductors each one belongs to. A gate joins
    # the poly on its two sides but not the diffusion under it.
    variable leaf_layers {
        locali {li} metal1 {m1} metal2 {m2} metal3 {m3} metal4 {m4} metal5 {m5}
        poly {poly} polycont {poly li} viali {li m1} via1 {m1 m2} via2 {m2 m3}
        via3 {m3 m4} via4 {m4 m5}
        ndiffc {ndiff li} pdiffc {pdiff li} psubdiffcont {psd li} nsubdiffcont {nsd li}
        ndiff {ndiff} pdiff {pdiff} psubdiff {psd} nsubdiff {nsd}
        nwell {nsd} pwell {psd}
        nmos {poly} pmos {poly} nmoslvt {poly} pmoslvt {poly} pmoshvt {poly} pmosmvt {poly}
    }
    variable leaf_diffusion {ndiff pdiff}
    variable leaf_ignored {checkpaint properties}
}

proc hacora::wiring::read_leaf {path} {
    variable leaf_layers
    variable leaf_diffusion
    variable leaf_ignored
    variable standing
    variable wells
    set text [hacora::read_text $path "leaf $path not found"]
    set leaf [file rootname [file tail $path]]

    # RECTANGLES AND LABELS
    set unit 0.01
    set section ""
    set rects {}
    set labels {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set where "leaf $path, line $number"
        if {[regexp {^<< (\S+) >>$} [string trim $line] - section]} {
            if {$section ni [concat [dict keys $leaf_layers] labels end $leaf_ignored]} {
                error "$where: unknown layer $section"
            }
            continue
        }
        switch -- [lindex $words 0] {
            magic - tech - timestamp {
                if {$section ne ""} {
                    error "$where: garbled line '$line'"
                }
            }
            magscale {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]] ||
                        ![string is integer -strict [lindex $words 2]] || [lindex $words 1] <= 0} {
                    error "$where: garbled line '$line'"
                }
                set unit [expr {0.01 * [lindex $words 1] / [lindex $words 2]}]
            }
            rect {
                if {$section in $leaf_ignored} continue
                if {$section eq "" || $section eq "labels" || [llength $words] != 5} {
                    error "$where: garbled line '$line'"
                }
                set box [lrange $words 1 4]
                foreach value $box {
                    if {![string is integer -strict $value]} {
                        error "$where: garbled line '$line'"
                    }
                }
                lassign $box x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$where: rectangle '$line' has no area"
                }
                lappend rects [list $section $box]
            }
            rlabel {
                if {$section ne "labels" || [llength $words] < 8} {
                    error "$where: garbled line '$line'"
                }
                lassign $words - layer x1 y1 x2 y2
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $value]} {
                        error "$where: garbled line '$line'"
                    }
                }
                if {![dict exists $leaf_layers $layer]} {
                    error "$where: label on unknown layer $layer"
                }
                lappend labels [list $layer [list $x1 $y1 $x2 $y2] [join [lrange $words 7 end]]]
            }
            port - string {
                if {$section ni {labels properties}} {
                    error "$where: garbled line '$line'"
                }
            }
            default {
                error "$where: garbled line '$line'"
            }
        }
    }
    if {$section ne "end"} {
        error "leaf $path has no end"
    }

    # GATES
    # Poly over diffusion is the gate: neither wiring nor a diffusion join.
    set diffusion [lmap rect $rects {
        if {[lindex $rect 0] ni $leaf_diffusion} continue
        lindex $rect 1
    }]
    set poly [lmap rect $rects {
        if {[lindex $rect 0] ne "poly"} continue
        lindex $rect 1
    }]
    set shapes {}
    foreach rect $rects {
        lassign $rect layer box
        set cuts {}
        if {$layer eq "poly"} {
            set cuts $diffusion
            foreach cut $diffusion {
                set gate [intersection $box $cut]
                if {$gate ne ""} {
                    lappend shapes [list gate $gate]
                }
            }
        } elseif {$layer in $leaf_diffusion} {
            set cuts $poly
        }
        set pieces [list $box]
        foreach cut $cuts {
            set next {}
            foreach piece $pieces {
                lappend next {*}[subtract $piece $cut]
            }
            set pieces $next
        }
        foreach piece $pieces {
            lappend shapes [list $layer $piece]
        }
    }

    # CONNECTED GROUPS
    # Shapes join where they share a conductor and overlap or share an edge.
    set count [llength $shapes]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer box
        set conductors [conductors $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other other_box
            if {![llength [intersect_lists $conductors [conductors $other]]]} continue
            if {![joined $box $other_box]} continue
            set root_i [find_root $parent $i]
            set root_j [find_root $parent $j]
            if {$root_i != $root_j} {
                lset parent $root_j $root_i
            }
        }
    }

    # LABELS
    set names [dict create]
    foreach label $labels {
        lassign $label layer box name
        set found 0
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $shapes $i] shape_layer shape_box
            if {![llength [intersect_lists [conductors $layer] [conductors $shape_layer]]]} continue
            lassign $box x1 y1 x2 y2
            lassign $shape_box sx1 sy1 sx2 sy2
            if {$x1 > $sx2 || $x2 < $sx1 || $y1 > $sy2 || $y2 < $sy1} continue
            set root [find_root $parent $i]
            if {[dict exists $names $root] && [dict get $names $root] ne $name} {
                error "leaf $leaf: labels [dict get $names $root] and $name are on one connected group"
            }
            dict set names $root $name
            set found 1
        }
        if {!$found} {
            error "leaf $leaf: label $name on $layer touches no shape"
        }
    }

    # WIRING SHAPES
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer box
        if {![dict exists $standing $layer] || $layer in $wells} continue
        set um [lmap value $box {expr {round($value * $unit * 1e5) / 1e5}}]
        set root [find_root $parent $i]
        if {![dict exists $names $root]} {
            error [format "leaf %s: %s shape (%g %g %g %g) um is in no labelled group" $leaf $layer {*}$um]
        }
        lappend result [list $layer [dict get $names $root] {*}$um]
    }
    return $result
}

proc hacora::wiring::conductors {layer} {
    variable leaf_layers
    if {$layer eq "gate"} {
        return {poly}
    }
    return [dict get $leaf_layers $layer]
}

proc hacora::wiring::intersect_lists {a b} {
    lmap item $a {
        if {$item ni $b} continue
        set item
    }
}

# Overlapping, or sharing a stretch of edge (a corner alone does not join)
proc hacora::wiring::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$width >= 0 && $height >= 0 && $width + $height > 0}]
}

proc hacora::wiring::find_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}
