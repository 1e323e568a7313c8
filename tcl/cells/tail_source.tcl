proc coitile::tail_source_defaults {{entry tail_source}} {
    set size [sizing $entry]
    return [dict create model [dict get $size model] w [dict get $size w] l [dict get $size l] \
        ring 0.30 ring_gap 0.45]
}

# One long-channel device, current along x, source on the left, in an n-well
# tied to VDD by its N+ ring
proc coitile::tail_source_draw {{params {}}} {
    set p [dict merge [tail_source_defaults] $params]
    dict with p {}

    # DEVICE
    set unit [mos_unit [current_cell]_unit $model $w $l top]
    set shape [unit_geometry $unit $model]
    place_unit $unit [dict get $shape centre] 0 0 0

    # GEOMETRY
    lassign [dict get $shape contacts] contact_x1 contact_y1 contact_x2 contact_y2
    lassign [dict get $shape poly_contact] gate_x1 gate_y1 gate_x2 gate_y2
    set x_drain [expr {$contact_x2 - [rule contact] / 2.0}]
    set x_source [expr {-$x_drain}]
    set bar [expr {[rule contact] / 2.0 + 0.05}]
    set diff_x [expr {$contact_x2 + [rule diff_contact]}]
    set ring_x [expr {$diff_x + $ring_gap}]
    set ring_top [expr {$gate_y2 + [rule diff_contact] + $ring_gap}]
    set ring_bottom [expr {-$w / 2.0 - $ring_gap}]
    set well [rule well_tie_hv]
    set cell_x [expr {$ring_x + $ring + $well}]
    set cell_top [expr {$ring_top + $ring + $well}]
    set cell_bottom [expr {$ring_bottom - $ring - $well}]

    # WELL, RING AND SOURCE
    paint_box nwell [expr {-$cell_x}] $cell_bottom $cell_x $cell_top
    guard_ring n [expr {-$ring_x}] $ring_bottom $ring_x $ring_top $ring
    paint_box metal1 [expr {-$ring_x}] $contact_y1 [expr {$x_source + $bar}] $contact_y2

    # GATE AND DRAIN
    # Both lines end at the ring, so that a neighbour may draw Metal2 over
    # the well's margin.
    set ring_out_top [expr {$ring_top + $ring}]
    set ring_out_bottom [expr {$ring_bottom - $ring}]
    set y_gate [expr {($gate_y1 + $gate_y2) / 2.0}]
    pad1 0 $y_gate
    via1 0 $y_gate
    paint_box metal2 -0.15 [expr {$y_gate - 0.15}] 0.15 $ring_out_top
    set y_drain [expr {$contact_y1 + [rule via] / 2.0 + 0.05}]
    via1 $x_drain $y_drain
    paint_box metal2 [expr {$x_drain - 0.15}] $ring_out_bottom [expr {$x_drain + 0.15}] [expr {$y_drain + 0.15}]

    # PORTS
    label_box VBP metal2 -0.15 [expr {$ring_out_top - 0.3}] 0.15 $ring_out_top
    label_box CS metal2 [expr {$x_drain - 0.15}] $ring_out_bottom [expr {$x_drain + 0.15}] [expr {$ring_out_bottom + 0.3}]
    label_box VDD metal1 [expr {-$ring_x - $ring}] -0.5 [expr {-$ring_x}] 0.5
    return [list [expr {-$cell_x}] $cell_bottom $cell_x $cell_top]
}
