# Run inside Magic: draws the cells named in COITILE_CELLS into the folder COITILE_OUT.
namespace eval coitile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach path [concat [lsort [glob [file join $coitile::root tcl lib *.tcl]]] \
                    [lsort [glob [file join $coitile::root tcl cells *.tcl]]]] {
    source $path
}

# A cell that places other leaves names them in CELL_uses; they are drawn first.
proc coitile::order {cells} {
    set ordered {}
    foreach cell $cells {
        if {[info commands ::coitile::${cell}_uses] ne ""} {
            foreach used [order [::coitile::${cell}_uses]] {
                if {$used ni $ordered} {lappend ordered $used}
            }
        }
        if {$cell ni $ordered} {lappend ordered $cell}
    }
    return $ordered
}

file mkdir $env(COITILE_OUT)
cd $env(COITILE_OUT)
foreach cell [coitile::order $env(COITILE_CELLS)] {
    file delete -force $cell.mag
    load $cell -force
    set coitile::current $cell
    box values 0 0 0 0
    coitile::${cell}_draw
    save $cell
    foreach child [cellname list children $cell] {
        load $child
        save $child
    }
}
quit -noprompt
