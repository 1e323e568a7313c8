# Usage: tclsh sizing/write_netlist.tcl CELL SIZING_TABLE OUT
lappend auto_path [file dirname [file normalize [info script]]]
package require coitile::netlist

if {[llength $argv] != 3} {
    puts stderr "usage: write_netlist.tcl CELL SIZING_TABLE OUT"
    exit 2
}
lassign $argv cell table out
if {[catch {coitile::netlist::write $cell $table $out} message]} {
    puts stderr "write_netlist: $message"
    exit 1
}
