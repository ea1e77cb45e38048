# after the floorplan: the placement table, then the Metal3 track check

set here [file dirname [info script]]
source [file join $here placement.tcl]
source [file join $here check_grid.tcl]
