proc coitile::load_mirror_defaults {} {
    set size [sizing load_mirror]
    return [dict create model [dict get $size model] w [dict get $size w] l [dict get $size l] \
        ring 0.30 ring_gap 0.45]
}

# The diode and the output device lie in two rows with their current along x,
# sources on the left. Their gate contacts face each other between the rows
# and overlap, so the two gates share one contact strip.
proc coitile::load_mirror_draw {{params {}}} {
    set p [dict merge [load_mirror_defaults] $params]
    dict with p {}

    # UNITS
    set upper [mos_unit load_mirror_unit_upper $model $w $l bottom]
    set lower [mos_unit load_mirror_unit_lower $model $w $l top]
    set shape [unit_geometry $upper $model]
    lassign [dict get $shape poly_contact] -> contact_y1 -> contact_y2
    set row_pitch [expr {2 * abs(($contact_y1 + $contact_y2) / 2.0)}]
    set y_upper [expr {$row_pitch / 2.0}]
    set y_lower [expr {-$row_pitch / 2.0}]
    place_unit $upper [dict get $shape centre] 0 0 $y_upper
    place_unit $lower [dict get [unit_geometry $lower $model] centre] 0 0 $y_lower

    # GEOMETRY
    lassign [dict get $shape contacts] contact_x1 contact_yb contact_x2 contact_yt
    set x_drain [expr {$contact_x2 - [rule contact] / 2.0}]
    set x_source [expr {-$x_drain}]
    set bar [expr {[rule contact] / 2.0 + 0.05}]
    set diff_x [expr {$contact_x2 + [rule diff_contact]}]
    set diff_y [expr {$y_upper + $w / 2.0}]
    set ring_x [expr {$diff_x + $ring_gap}]
    set ring_y [expr {$diff_y + $ring_gap}]
    set cell_x [expr {$ring_x + $ring}]
    set cell_y [expr {$ring_y + $ring}]

    # RING AND SOURCES
    guard_ring p [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y $ring
    foreach y_row [list $y_upper $y_lower] {
        paint_box metal1 [expr {-$ring_x}] [expr {$y_row + $contact_yb}] [expr {$x_source + $bar}] [expr {$y_row + $contact_yt}]
    }

    # DIODE CONNECTION
    # The upper drain reaches the shared gate strip on Metal2, and D1 leaves
    # upward from the middle of the strip.
    set y_drain_via [expr {$y_upper + $contact_yb + [rule via] / 2.0 + 0.05}]
    via1 $x_drain $y_drain_via
    set x_gate_via [expr {$x_drain - 0.6}]
    pad1 $x_gate_via 0
    via1 $x_gate_via 0
    paint_box metal2 [expr {$x_gate_via - 0.15}] -0.15 [expr {$x_drain + 0.15}] [expr {$y_drain_via + 0.15}]
    pad1 0 0
    via1 0 0
    paint_box metal2 -0.15 -0.15 0.15 $cell_y

    # OUTPUT
    set y_out_via [expr {$y_lower + $contact_yb + [rule via] / 2.0 + 0.05}]
    via1 $x_drain $y_out_via
    paint_box metal2 [expr {$x_drain - 0.15}] [expr {$y_out_via - 0.25}] [expr {$x_drain + 0.15}] [expr {$y_out_via + 0.25}]
    via2 $x_drain $y_out_via
    paint_box metal3 [expr {$x_drain - 0.15}] [expr {-$cell_y}] [expr {$x_drain + 0.15}] $cell_y

    # PORTS
    label_box D1 metal2 -0.15 [expr {$cell_y - 0.3}] 0.15 $cell_y
    label_box D2 metal3 [expr {$x_drain - 0.15}] [expr {$cell_y - 0.3}] [expr {$x_drain + 0.15}] $cell_y
    label_box VSS metal1 [expr {-$cell_x}] -0.5 [expr {-$ring_x}] 0.5
    return [list [expr {-$cell_x}] [expr {-$cell_y}] $cell_x $cell_y]
}
