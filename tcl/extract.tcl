# Run by Magic in batch from the folder that receives the netlist, with ORVTS_CELL naming the cell and
# ORVTS_LAYOUT its .mag in the kit. The layout is copied here first, because Magic writes each .ext file
# beside the layout that it reads.

proc extract_cell {cell layout} {
    if {![file readable $layout]} {
        error "cannot read the layout $layout"
    }
    file copy -force $layout [file join [pwd] $cell.mag]
    load $cell
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell from [pwd]"
    }

    # C-only extraction
    extract do local
    extract do capacitance
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice
}

if {[catch {extract_cell $::env(ORVTS_CELL) $::env(ORVTS_LAYOUT)} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
