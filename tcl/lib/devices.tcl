# The cell being drawn. Magic's "cellname list self" names the last cell
# placed by getcell rather than the edit cell, so the drawing loop keeps the
# name here.
proc coitile::current_cell {} {
    variable current
    return $current
}

# Kit MOS generator wrapped to give a named unit cell, placed by its gate centre.
# contact is the poly contact side before rotation: top or bottom.
proc coitile::mos_unit {name model w l contact} {
    set parent [current_cell]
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
    return [dict get [unit_geometry $name $model] centre]
}

# Place a unit so that its gate centre lands on (x, y), turned clockwise by angle
proc coitile::place_unit {name centre angle x y} {
    lassign $centre cx cy
    box values 0 0 0 0
    set turn [expr {$angle == 0 ? {} : [list $angle]}]
    getcell $name {*}$turn child ${cx}um ${cy}um parent ${x}um ${y}um
}

# Boxes of a unit cell relative to its gate centre (um): gate, diffusion
# contacts (both columns together) and poly contact
proc coitile::unit_geometry {name model} {
    set parent [current_cell]
    load $name
    select top cell
    set hv [expr {[string match *pmos $model] ? "hvp" : "hvn"}]
    units microns
    set boxes {}
    foreach {key type} [list gate ${hv}mos contacts ${hv}diffc poly_contact polycont] {
        select area $type
        lappend boxes $key [select bbox]
        select clear
    }
    load $parent
    lassign [dict get $boxes gate] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set relative {}
    dict for {key box} $boxes {
        lassign $box x1 y1 x2 y2
        dict set relative $key [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
    }
    dict set relative centre [list $cx $cy]
    return $relative
}

# LEAF CELLS
# Bounding box of a drawn leaf (um), read from its .mag in the current folder
proc coitile::cell_box {name} {
    set parent [current_cell]
    load $name
    select top cell
    units microns
    set box [box values]
    load $parent
    return $box
}

# Bounding box of one layer of a drawn leaf (um)
proc coitile::layer_box {name layer} {
    set parent [current_cell]
    load $name
    select top cell
    units microns
    select area $layer
    set box [select bbox]
    select clear
    load $parent
    return $box
}

# Box of a port label of a leaf, in the leaf's coordinates (um)
proc coitile::port_box {name port} {
    set parent [current_cell]
    load $name
    select top cell
    units microns
    set found [expr {[catch {findlabel $port}] ? "" : [box values]}]
    load $parent
    if {$found eq ""} {error "cell $name has no port $port"}
    return $found
}

proc coitile::port_x {name port} {
    lassign [port_box $name $port] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# orient is one of Magic's getcell orientations, applied about the leaf's origin
proc coitile::place_cell {name x y {orient 0}} {
    box values 0 0 0 0
    set turn [expr {$orient eq "0" ? {} : [list $orient]}]
    getcell $name {*}$turn child 0 0 parent ${x}um ${y}um
}

# A point of a leaf in its parent, for the orientations the tilers use
proc coitile::oriented {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        90v {return [list $y $x]}
        default {error "oriented: orientation '$orient' is not used here"}
    }
}

# Box of a leaf after orientation, in the leaf's own origin
proc coitile::oriented_box {orient box} {
    lassign $box x1 y1 x2 y2
    lassign [oriented $orient $x1 $y1] ax ay
    lassign [oriented $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc coitile::port_y {name port} {
    lassign [port_box $name $port] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}
