package ifneeded coitile::netlist 1.0 [list source [file join $dir netlist.tcl]]
