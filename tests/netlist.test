package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] sizing]
package require coitile::netlist

set cases [file join $here cases]
set out [file join [temporaryDirectory] netlist_out.spice]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test known-table {a known table gives the expected netlist} -body {
    coitile::netlist::write input_pair [file join $cases sizes_known.tcl] $out
    expr {[slurp $out] eq [slurp [file join $cases input_pair_known.spice]]}
} -result 1

test missing-table {a missing table fails} -body {
    coitile::netlist::write input_pair [file join $cases no_such_table.tcl] $out
} -returnCodes error -match glob -result "*not found"

test empty-table {an empty table fails} -body {
    coitile::netlist::write input_pair [file join $cases sizes_empty.tcl] $out
} -returnCodes error -match glob -result "*not a list of cells*"

test garbled-table {a garbled table fails} -body {
    coitile::netlist::write input_pair [file join $cases sizes_garbled.tcl] $out
} -returnCodes error -match glob -result "*not a list of*"

test missing-width {an entry without a width fails} -body {
    coitile::netlist::write input_pair [file join $cases sizes_no_width.tcl] $out
} -returnCodes error -match glob -result "*has no w"

test text-width {a width that is no number fails} -body {
    coitile::netlist::write input_pair [file join $cases sizes_text_width.tcl] $out
} -returnCodes error -match glob -result "*not a positive number"

test unknown-cell {a cell without a writer fails} -body {
    coitile::netlist::write load_mirror [file join $cases sizes_known.tcl] $out
} -returnCodes error -match glob -result "*no entry for load_mirror"

# BITCELL
# Every device of the cell takes its own entry, so that a swap of two
# entries in the writer shows in the known netlist.
test bitcell-known {the 8T cell takes each of its four entries} -body {
    coitile::netlist::write bitcell_8t [file join $cases sizes_bitcell.tcl] $out
    expr {[slurp $out] eq [slurp [file join $cases bitcell_8t_known.spice]]}
} -result 1

test bitcell-entry-missing {an 8T cell without its read stack entry fails} -body {
    coitile::netlist::write bitcell_8t [file join $cases sizes_known.tcl] $out
} -returnCodes error -match glob -result "*no entry for bitcell_*"

test tile-ports {the tile names two words and two bits} -body {
    coitile::netlist::write bitcell_tile2x2 [file join $cases sizes_bitcell.tcl] $out
    lrange [split [slurp $out] \n] 1 2
} -result {{.subckt bitcell_tile2x2 WWL0 WWL1 RWL0 RWL1 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS} {XC00 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS bitcell_8t}}

file delete -force $out
cleanupTests
