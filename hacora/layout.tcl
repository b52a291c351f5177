# Runs inside Magic with the sky130A rc file. Places the leaf cells of
# designs/CELL.tcl in rows, wires them with metal 2 stubs and metal 3 tracks,
# and closes the guard rings.

namespace eval hacora::layout {
    variable track_pitch 0.63       ;# metal 3 width 0.33 and spacing 0.3
    variable track_width 0.33
    variable spine_pitch 0.56
    variable stub_width 0.28
    variable channel_margin 0.35
    variable ring_gap 0.6           ;# between the substrate ring and the n-well
    variable well_margin 0.22       ;# n-well beyond the n-tap ring
}

# GEOMETRY HELPERS
proc hacora::layout::box_um {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}]i [expr {round($y1 * 200)}]i \
        [expr {round($x2 * 200)}]i [expr {round($y2 * 200)}]i
}

proc hacora::layout::paint_um {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc hacora::layout::place {leaf x y {orientation ""}} {
    box_um $x $y $x $y
    if {$orientation eq ""} {
        getcell $leaf child 0 0
    } else {
        getcell $leaf $orientation child 0 0
    }
}

proc hacora::layout::via1 {x y} {
    paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_um metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hacora::layout::via2 {x y} {
    variable track_width
    paint_um metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hacora::layout::stub {x y1 y2} {
    variable stub_width
    set half [expr {$stub_width / 2.0}]
    paint_um metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hacora::layout::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# RING
# A closed ring of segments: horizontal ones along the bottom and the top,
# vertical ones (turned by 270) overlapping them at the corners.
proc hacora::layout::ring {leaf x0 y0 columns rows} {
    set length $units::segment_length
    set width $units::segment_width
    set top [expr {$y0 + $rows * $length - $width}]
    for {set i 0} {$i < $columns} {incr i} {
        place $leaf [expr {$x0 + $i * $length}] $y0
        place $leaf [expr {$x0 + $i * $length}] $top
    }
    for {set j 0} {$j < $rows} {incr j} {
        place $leaf [expr {$x0 + $width}] [expr {$y0 + $j * $length}] 270
        place $leaf [expr {$x0 + $columns * $length}] [expr {$y0 + $j * $length}] 270
    }
}

# PLAN
# Works out rows, channels, tracks and spines before anything is painted.
proc hacora::layout::plan {design} {
    variable track_pitch
    variable spine_pitch
    variable channel_margin
    variable ring_gap
    variable well_margin

    set pitch $units::pitch
    set rows [dict get $design rows]
    set names [dict keys $rows]
    set count [llength $names]

    # row widths and contact nets
    set info {}
    set well_row -1
    set index 0
    foreach name $names {
        set spec [dict get $rows $name]
        set fingers [dict get $spec fingers]
        # fingers stand on a common bottom edge; the row is as tall as its widest
        set widths [lsort -real -decreasing [lmap finger $fingers {units::leaf [dict get $finger kind] width}]]
        set contacts [list [dict get [lindex $fingers 0] left]]
        foreach finger $fingers {
            lappend contacts [dict get $finger right]
        }
        set gates {}
        foreach finger $fingers {
            if {[units::leaf [dict get $finger kind] role] ne "dummy"} {
                lappend gates [dict get $finger gate]
            }
        }
        set polarity [dict get $spec polarity]
        if {$polarity eq "p" && $well_row < 0} {
            set well_row $index
        }
        if {$polarity eq "n" && $well_row >= 0} {
            error "layout: nfet row $name above the pfet rows"
        }
        dict set info $name [dict create width [lindex $widths 0] contacts $contacts \
            gates [lsort -unique $gates] rail [dict get $spec rail] polarity $polarity \
            fingers $fingers]
        incr index
    }
    if {$well_row <= 0} {
        error "layout: the cell needs nfet rows below pfet rows"
    }

    # channels: index k lies below row k; channel count is the row count plus one
    set channels {}
    for {set k 0} {$k <= $count} {incr k} {
        set lower {}
        set upper {}
        if {$k > 0} {
            set lower [dict get $info [lindex $names [expr {$k - 1}]] gates]
        }
        if {$k < $count} {
            set above [dict get $info [lindex $names $k]]
            set rail [dict get $above rail]
            set upper [lsort -unique [lsearch -all -inline -not -exact [dict get $above contacts] $rail]]
        }
        lappend channels [dict create lower $lower upper $upper]
    }

    # spines: every net in more than one channel half, and every signal port
    set uses {}
    foreach channel $channels {
        foreach half {lower upper} {
            foreach net [dict get $channel $half] {
                dict lappend uses $net $half
            }
        }
    }
    set spines {}
    foreach port [dict get $design ports] {
        if {$port in {vdd vss}} continue
        if {![dict exists $uses $port]} {
            error "layout: port $port reaches no finger"
        }
    }
    foreach net [lsort [dict keys $uses]] {
        if {[llength [dict get $uses $net]] > 1 || $net in [dict get $design ports]} {
            lappend spines $net
        }
    }

    # x: substrate ring, well, n-tap ring, spines, rows
    set ring_width $units::segment_width
    set well_left [expr {$ring_width + $ring_gap}]
    set tap_left [expr {$well_left + $well_margin}]
    set spine_left [expr {$tap_left + $ring_width + 0.6}]
    set spine_x {}
    set position 0
    foreach net $spines {
        dict set spine_x $net [expr {$spine_left + $position * $spine_pitch}]
        incr position
    }
    set row_left [expr {$spine_left + $position * $spine_pitch + 0.6}]
    set widest 0
    dict for {name row} $info {
        set widest [expr {max($widest, [llength [dict get $row contacts]] - 1)}]
    }
    set rows_right [expr {$row_left + $widest * $pitch}]

    # y: bottom ring, then channel and row in turn
    set y [expr {$ring_width + 0.5}]
    set row_y {}
    set track_y {}
    set tap_bottom 0
    for {set k 0} {$k <= $count} {incr k} {
        set channel [lindex $channels $k]
        set y [expr {$y + $channel_margin}]
        set tracks {}
        foreach net [dict get $channel lower] {
            dict set tracks lower $net [expr {$y + $track_pitch / 2.0}]
            set y [expr {$y + $track_pitch}]
        }
        if {$k == $well_row} {
            set y [expr {$y + 0.5 + $well_margin}]
            set tap_bottom $y
            set y [expr {$y + $ring_width + 0.5}]
        }
        foreach net [dict get $channel upper] {
            dict set tracks upper $net [expr {$y + $track_pitch / 2.0}]
            set y [expr {$y + $track_pitch}]
        }
        lappend track_y $tracks
        set y [expr {$y + $channel_margin}]
        if {$k < $count} {
            set name [lindex $names $k]
            # room for the rail below the row
            set y [expr {$y + 0.45}]
            dict set row_y $name $y
            set y [expr {$y + [dict get $info $name width] + $units::gate_top}]
        }
    }
    set tap_top [expr {$y + 0.5}]
    set inner_top [expr {$tap_top + $ring_width + $well_margin + 0.6}]

    return [dict create names $names info $info channels $channels spines $spines \
        spine_x $spine_x row_left $row_left rows_right $rows_right row_y $row_y \
        track_y $track_y well_row $well_row tap_left $tap_left tap_bottom $tap_bottom \
        tap_top $tap_top inner_top $inner_top]
}

# DRAW
proc hacora::layout::draw {design} {
    variable track_width
    variable well_margin

    set plan [plan $design]
    set pitch $units::pitch
    set names [dict get $plan names]
    set info [dict get $plan info]
    set row_left [dict get $plan row_left]
    set spine_x [dict get $plan spine_x]
    set length $units::segment_length
    set ring_width $units::segment_width

    # rings and well
    set tap_left [dict get $plan tap_left]
    set tap_bottom [dict get $plan tap_bottom]
    set tap_columns [expr {int([round_up [expr {[dict get $plan rows_right] + 0.6 - $tap_left}] $length] / $length + 0.5)}]
    set tap_rows [expr {int([round_up [expr {[dict get $plan tap_top] + $ring_width - $tap_bottom}] $length] / $length + 0.5)}]
    set tap_right [expr {$tap_left + $tap_columns * $length}]
    set tap_upper [expr {$tap_bottom + $tap_rows * $length}]
    ring guard_ring_segment_n $tap_left $tap_bottom $tap_columns $tap_rows
    paint_um nwell [expr {$tap_left - $well_margin}] [expr {$tap_bottom - $well_margin}] \
        [expr {$tap_right + $well_margin}] [expr {$tap_upper + $well_margin}]

    set outer_columns [expr {int([round_up [expr {$tap_right + $well_margin + 0.6 + $ring_width}] $length] / $length + 0.5)}]
    set outer_rows [expr {int([round_up [expr {$tap_upper + $well_margin + 0.6 + $ring_width}] $length] / $length + 0.5)}]
    ring guard_ring_segment_p 0 0 $outer_columns $outer_rows
    set outer_right [expr {$outer_columns * $length}]
    set outer_top [expr {$outer_rows * $length}]

    # rows, rails and stubs
    set count [llength $names]
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        set row [dict get $info $name]
        set y [dict get $plan row_y $name]
        set rail [dict get $row rail]
        foreach finger [dict get $row fingers] {
            set x [expr {$row_left + [dict get $finger slot] * $pitch}]
            if {[dict get $finger mirrored]} {
                place [dict get $finger kind] [expr {$x + $pitch}] $y h
            } else {
                place [dict get $finger kind] $x $y
            }
        }

        # rail under the row, out to the ring on the left
        set rail_left [expr {$rail eq "vss" ? 0.2 : $tap_left + 0.2}]
        set contacts [dict get $row contacts]
        set rail_right [expr {$row_left + ([llength $contacts] - 1) * $pitch + 0.13}]
        paint_um metal1 $rail_left [expr {$y - 0.6}] $rail_right [expr {$y - 0.3}]

        set below [dict get [lindex [dict get $plan track_y] $k] upper]
        set index 0
        foreach net $contacts {
            set x [expr {$row_left + $index * $pitch}]
            if {$net eq $rail} {
                paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            } else {
                set track [dict get $below $net]
                via1 $x [expr {$y + 0.16}]
                stub $x [expr {$y + 0.16}] $track
                via2 $x $track
            }
            incr index
        }

        set above [dict get [lindex [dict get $plan track_y] [expr {$k + 1}]] lower]
        foreach finger [dict get $row fingers] {
            if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
            set x [expr {$row_left + [dict get $finger slot] * $pitch + $pitch / 2.0}]
            set pad [expr {$y + [units::leaf [dict get $finger kind] width] + $units::gate_pad}]
            set track [dict get $above [dict get $finger gate]]
            via1 $x $pad
            stub $x $pad $track
            via2 $x $track
        }
    }

    # tracks, with the spine end where the net has one
    set reach {}
    for {set k 0} {$k <= $count} {incr k} {
        set tracks [lindex [dict get $plan track_y] $k]
        foreach half {lower upper} {
            if {![dict exists $tracks $half]} continue
            dict for {net y} [dict get $tracks $half] {
                set xs [track_pins $plan $k $half $net]
                if {[dict exists $spine_x $net]} {
                    lappend xs [dict get $spine_x $net]
                    via2 [dict get $spine_x $net] $y
                    dict lappend reach $net $y
                }
                set half_width [expr {$track_width / 2.0}]
                paint_um metal3 [expr {[tcl::mathfunc::min {*}$xs] - $half_width}] \
                    [expr {$y - $half_width}] [expr {[tcl::mathfunc::max {*}$xs] + $half_width}] [expr {$y + $half_width}]
            }
        }
    }

    # spines and port labels
    foreach net [dict get $plan spines] {
        set x [dict get $spine_x $net]
        set ys [dict get $reach $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.185}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
        stub $x $low $high
    }
    set number 1
    foreach port [dict get $design ports] {
        if {$port eq "vss"} {
            box_um 0 0.06 $outer_right 0.35
            label vss c metal1
        } elseif {$port eq "vdd"} {
            box_um $tap_left [expr {$tap_bottom + 0.06}] $tap_right [expr {$tap_bottom + 0.35}]
            label vdd c metal1
        } else {
            set x [dict get $spine_x $port]
            set ys [dict get $reach $port]
            box_um [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] \
                [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
            label $port c metal2
        }
        port make $number
        incr number
    }
    return [dict create width $outer_right height $outer_top]
}

# x positions of the pins that a track serves
proc hacora::layout::track_pins {plan k half net} {
    set pitch $units::pitch
    set names [dict get $plan names]
    set row_left [dict get $plan row_left]
    set xs {}
    if {$half eq "upper"} {
        set row [dict get $plan info [lindex $names $k]]
        set index 0
        foreach contact [dict get $row contacts] {
            if {$contact eq $net} {
                lappend xs [expr {$row_left + $index * $pitch}]
            }
            incr index
        }
    } else {
        set row [dict get $plan info [lindex $names [expr {$k - 1}]]]
        foreach finger [dict get $row fingers] {
            if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
            if {[dict get $finger gate] eq $net} {
                lappend xs [expr {$row_left + [dict get $finger slot] * $pitch + $pitch / 2.0}]
            }
        }
    }
    return $xs
}

# ENTRY
# Writes build/layout/CELL.mag, build/gds/CELL.gds and build/lef/CELL.lef.
proc hacora::layout::build {cell root} {
    set design [hacora::read_design $cell]
    addpath [file join $root cells]
    drc off
    snap internal
    load $cell -silent
    cellname rename $cell $cell
    set size [draw $design]
    select top cell
    file mkdir [file join $root build layout] [file join $root build gds] [file join $root build lef]
    # a save to a path renames the cell, so save from inside the folder
    set here [pwd]
    cd [file join $root build layout]
    save $cell
    cd $here

    # leaves are found through the search path (signoff's mag_path), not a fixed folder
    set path [file join $root build layout $cell.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list " [file join $root cells]\n" "\n"] $text]
    close $channel
    gds write [file join $root build gds $cell.gds]
    lef write [file join $root build lef $cell.lef]
    return $size
}
