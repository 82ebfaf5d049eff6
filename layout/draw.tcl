# Draw the cells in env(CELLS), in order, and write the last one's GDS to env(GDS)

source layout/shapes.tcl

foreach cell $env(CELLS) {
    source layout/$cell.tcl
}

set top [lindex $env(CELLS) end]
load $top
select top cell
gds write $env(GDS)
quit -noprompt
