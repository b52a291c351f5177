drc off
source [file join $env(HACORA_WIRING_CASES) structures.tcl]
foreach {cell shapes} $structures {
    gds read $cell.gds
    load $cell
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
}
quit -noprompt
