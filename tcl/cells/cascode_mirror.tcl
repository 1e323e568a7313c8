proc coitile::cascode_mirror_defaults {} {
    set size [sizing cascode_mirror]
    return [dict create model [dict get $size model] \
        w [dict get $size w] l [dict get $size l] \
        cascode_w [dict get $size cascode_w] cascode_l [dict get $size cascode_l] \
        ring 0.30 ring_gap 0.45]
}

# Input stack (IN, cascode, MID, mirror, VSS) in the upper row and output
# stack (OUT, cascode, LOW, mirror, VSS) in the lower row. Each row shares its
# middle diffusion, and facing gate contacts between the rows merge, so both
# cascode gates sit on IN and both mirror gates on MID.
proc coitile::cascode_mirror_draw {{params {}}} {
    set p [dict merge [cascode_mirror_defaults] $params]
    dict with p {}
    if {$w != $cascode_w || $l != $cascode_l} {
        error "cascode_mirror: the stacked rows need equal mirror and cascode sizes"
    }

    # UNITS
    set upper [mos_unit cascode_mirror_unit_upper $model $w $l bottom]
    set lower [mos_unit cascode_mirror_unit_lower $model $w $l top]
    set shape_upper [unit_geometry $upper $model]
    set shape_lower [unit_geometry $lower $model]
    lassign [dict get $shape_upper poly_contact] -> gate_y1 -> gate_y2
    set row_pitch [expr {-($gate_y1 + $gate_y2)}]
    set y_upper [expr {$row_pitch / 2.0}]
    set y_lower [expr {-$row_pitch / 2.0}]
    set pitch [expr {$l + 2 * [rule gate_contact]}]
    set x_cascode [expr {-$pitch / 2.0}]
    set x_mirror [expr {$pitch / 2.0}]
    foreach x [list $x_cascode $x_mirror] {
        place_unit $upper [dict get $shape_upper centre] 0 $x $y_upper
        place_unit $lower [dict get $shape_lower centre] 0 $x $y_lower
    }

    # GEOMETRY
    lassign [dict get $shape_upper contacts] contact_x1 contact_y1 contact_x2 contact_y2
    set half_contact [expr {$contact_x2 - [rule contact] / 2.0}]
    set x_outer [expr {$x_cascode - $half_contact}]
    set x_middle 0.0
    set x_vss [expr {$x_mirror + $half_contact}]
    set bar [expr {[rule contact] / 2.0 + 0.05}]
    set diff_x [expr {$x_mirror + $contact_x2 + [rule diff_contact]}]
    set diff_y [expr {$y_upper + $w / 2.0}]
    set ring_x [expr {$diff_x + $ring_gap}]
    set ring_y [expr {$diff_y + $ring_gap}]
    set cell_x [expr {$ring_x + $ring}]
    set cell_y [expr {$ring_y + $ring}]

    # RING AND SOURCES
    guard_ring p [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y $ring
    foreach y_row [list $y_upper $y_lower] {
        paint_box metal1 [expr {$x_vss - $bar}] [expr {$y_row + $contact_y1}] $ring_x [expr {$y_row + $contact_y2}]
    }

    # DIODE CONNECTIONS
    # IN and MID of the upper row reach their gate strips on Metal2.
    set y_link [expr {$y_upper + $contact_y1 + [rule via] / 2.0 + 0.05}]
    foreach x_contact [list $x_outer $x_middle] x_strip [list [expr {$x_cascode - 0.6}] [expr {$x_mirror - 0.6}]] {
        via1 $x_contact $y_link
        pad1 $x_strip 0
        via1 $x_strip 0
        paint_box metal2 [expr {min($x_contact, $x_strip) - 0.15}] -0.15 [expr {max($x_contact, $x_strip) + 0.15}] [expr {$y_link + 0.15}]
    }
    paint_box metal2 [expr {$x_outer - 0.15}] $y_link [expr {$x_outer + 0.15}] $cell_y

    # OUTPUT
    set y_out [expr {$y_lower + $contact_y1 + [rule via] / 2.0 + 0.05}]
    via1 $x_outer $y_out
    paint_box metal2 [expr {$x_outer - 0.15}] [expr {-$cell_y}] [expr {$x_outer + 0.15}] [expr {$y_out + 0.25}]

    # PORTS
    label_box IN metal2 [expr {$x_outer - 0.15}] [expr {$cell_y - 0.3}] [expr {$x_outer + 0.15}] $cell_y
    label_box OUT metal2 [expr {$x_outer - 0.15}] [expr {-$cell_y}] [expr {$x_outer + 0.15}] [expr {-$cell_y + 0.3}]
    label_box VSS metal1 $ring_x -0.5 $cell_x 0.5
    return [list [expr {-$cell_x}] [expr {-$cell_y}] $cell_x $cell_y]
}
