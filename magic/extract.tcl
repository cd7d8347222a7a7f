# run by ebpulse.netlists.extraction in the cell's run folder, with EBPULSE_CELL and
# EBPULSE_LAYOUT set

proc fail {message} {
    puts stderr "ebpulse extract error: $message"
    exit 1
}

foreach name {EBPULSE_CELL EBPULSE_LAYOUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $::env(EBPULSE_CELL)
set layout $::env(EBPULSE_LAYOUT)
if {![file isfile $layout]} {
    fail "missing layout $layout"
}
if {[file rootname [file tail $layout]] ne $cell} {
    fail "layout $layout does not hold cell $cell"
}

# layout
load $layout
if {[cellname list self] ne $cell} {
    fail "loading $layout gave cell [cellname list self], not $cell"
}
select top cell

# extraction
extract style ngspice()
extract path [pwd]
extract do capacitance
extract do coupling
extract no resistance
extract all

# netlist
# The kit models set .option scale=1.0u, so ext2spice must write sizes in
# microns with no scale card of its own, as the kit magicrc already does.
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice extresist off
# one line per device, as in the kit netlist
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
# Two port labels on one net keep one name on the .subckt line rather than
# gaining a zero-ohm resistor, which ngspice would raise to 1e-12 ohm.
ext2spice short none
ext2spice -o [file join [pwd] $cell.spice] $cell

quit -noprompt
