namespace eval hacora::layout {}

# PAINTER
# Draws inside Magic exactly what hacora::plan::layout returns.
proc hacora::layout::box_um {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}]i [expr {round($y1 * 200)}]i \
        [expr {round($x2 * 200)}]i [expr {round($y2 * 200)}]i
}

proc hacora::layout::paint_plan {layout} {
    foreach placement [dict get $layout placements] {
        lassign $placement leaf x y orientation
        box_um $x $y $x $y
        if {$orientation eq ""} {
            getcell $leaf child 0 0
        } else {
            getcell $leaf $orientation child 0 0
        }
    }
    foreach shape [dict get $layout shapes] {
        lassign $shape layer net x1 y1 x2 y2
        box_um $x1 $y1 $x2 $y2
        paint $layer
    }
    set number 1
    foreach label [dict get $layout labels] {
        lassign $label port layer x1 y1 x2 y2
        box_um $x1 $y1 $x2 $y2
        label $port c $layer
        port make $number
        incr number
    }
}

# ENTRY
# Writes build/layout/CELL.mag, build/gds/CELL.gds and build/lef/CELL.lef.
proc hacora::layout::build {cell root} {
    set layout [hacora::plan::layout [hacora::read_design $cell]]
    addpath [file join $root cells]
    drc off
    snap internal
    load $cell -silent
    cellname rename $cell $cell
    paint_plan $layout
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
    lassign [dict get $layout outline] x1 y1 x2 y2
    return [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}
