drc off
source [file join $env(HACORA_WIRING_CASES) structures.tcl]
set contacts {viali via1 via2 via3 polycont ndiffc pdiffc}
foreach {cell shapes} $structures {
    load $cell
    foreach contact {0 1} {
        foreach shape $shapes {
            lassign $shape layer net x1 y1 x2 y2
            if {($layer in $contacts) != $contact} continue
            box ${x1}um ${y1}um ${x2}um ${y2}um
            paint $layer
        }
    }

    # one label for each net, on its first shape
    set labelled {}
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        if {$net in $labelled} continue
        lappend labelled $net
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c $layer
    }
    gds write $cell.gds
}
quit -noprompt
