# Kit MOS generator wrapped to give a named unit cell, placed by its gate centre.
# contact is the poly contact side before rotation: top or bottom.
proc coitile::mos_unit {name model w l contact} {
    set parent [cellname list self]
    set params [sg13g2::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params topc [expr {$contact eq "top"}]
    dict set params botc [expr {$contact eq "bottom"}]
    foreach key {viasrc viadrn viagate doports} {dict set params $key 0}
    box values 0 0 0 0
    magic::gencell sg13g2::$model scratch_unit {*}$params
    set made [lindex [cellname list children $parent] end]
    select cell scratch_unit
    delete
    cellname rename $made $name
    return $name
}

# Gate centre of a unit cell in its own coordinates (um)
proc coitile::gate_centre {name model} {
    set parent [cellname list self]
    load $name
    select top cell
    set type [expr {[string match *pmos $model] ? "hvpmos" : "hvnmos"}]
    select area $type
    units microns
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Place a unit so that its gate centre lands on (x, y), turned clockwise by angle
proc coitile::place_unit {name centre angle x y} {
    lassign $centre cx cy
    box values 0 0 0 0
    getcell $name $angle child ${cx}um ${cy}um parent ${x}um ${y}um
}
