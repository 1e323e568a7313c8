# Run inside Magic: draws the cells named in COITILE_CELLS into the folder COITILE_OUT.
namespace eval coitile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach part {rules sizing devices guard_ring input_pair} {
    source [file join $coitile::root tcl $part.tcl]
}

file mkdir $env(COITILE_OUT)
cd $env(COITILE_OUT)
foreach cell $env(COITILE_CELLS) {
    file delete -force $cell.mag
    load $cell -force
    box values 0 0 0 0
    coitile::${cell}_draw
    save $cell
    foreach child [cellname list children $cell] {
        load $child
        save $child
    }
}
quit -noprompt
