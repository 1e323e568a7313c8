package ifneeded coitile::netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded coitile::sizing::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded coitile::sizing::bias 1.0 [list source [file join $dir bias.tcl]]
package ifneeded coitile::sizing::settling 1.0 [list source [file join $dir settling.tcl]]
package ifneeded coitile::sizing 1.0 [list apply {{dir} {
    foreach part {spice bias settling} {source [file join $dir $part.tcl]}
    package provide coitile::sizing 1.0
}} $dir]
package ifneeded coitile::sizing::area 1.0 [list source [file join $dir area.tcl]]
package ifneeded coitile::sizing::figures 1.0 [list source [file join $dir area_figures.tcl]]
