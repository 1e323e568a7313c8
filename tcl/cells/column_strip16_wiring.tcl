proc coitile::column_strip16_wiring_uses {} {
    return {column_slice edge_left edge_right}
}

proc coitile::column_strip16_wiring_defaults {} {
    return [dict create columns 16 edge_gap 0.80]
}

# STRIP PLAN
# Offsets of the edge cells beside a row of slices. The bias cell stands with
# its top at the slice top, the end cell with its well tie on the lower VDD rail.
proc coitile::strip_plan {{params {}}} {
    set p [dict merge [column_strip16_wiring_defaults] $params]
    dict with p {}
    set slice [cell_box column_slice]
    set pitch [dict get [slice_plan] pitch]
    set left [cell_box edge_left]
    set right [cell_box edge_right]
    set rails [slice_rails]
    set left_x [expr {-$edge_gap - [lindex $left 2]}]
    set left_y [expr {[lindex $slice 3] - [lindex $left 3]}]
    set right_x [expr {$columns * $pitch + $edge_gap - [lindex $right 0]}]
    set right_y [expr {[dict get $rails VDD_LOW] - [port_y edge_right VDD]}]
    return [dict create columns $columns pitch $pitch left [list $left_x $left_y] right [list $right_x $right_y] \
        x1 [expr {$left_x + [lindex $left 0]}] x2 [expr {$right_x + [lindex $right 2]}] \
        y1 [expr {min([lindex $slice 1], $right_y + [lindex $right 1])}] y2 [lindex $slice 3]]
}

# The edge cells reach the slice rails on Metal4. VBP and VDD of the bias
# cell come up through via stacks, and the end cell's taps likewise. VSS and
# the two clock outputs rise on Metal3 and turn onto Metal4 at their rails,
# because a Metal4 riser would cross the SMP rail.
proc coitile::column_strip16_wiring_draw {{params {}}} {
    set plan [strip_plan $params]
    set rails [slice_rails]
    lassign [dict get $plan left] left_x left_y
    lassign [dict get $plan right] right_x right_y

    # BIAS CELL
    foreach {port from rail} {VBP 2 VBP VDD 1 VDD} {
        lassign [port_box edge_left $port] x1 y1 x2 y2
        set x [expr {$left_x + ($x1 + $x2) / 2.0}]
        set y [expr {$left_y + ($y1 + $y2) / 2.0}]
        stack $x $y $from 4
        wire metal4 $x $y $x [dict get $rails $rail]
        wire metal4 $x [dict get $rails $rail] 0 [dict get $rails $rail]
    }

    # CLOCK DRIVERS AND VSS
    foreach {port from rail} {VSS 1 VSS SMP_OUT 3 SMP SMPB_OUT 3 SMPB} {
        lassign [port_box edge_left $port] x1 y1 x2 y2
        set x [expr {$left_x + ($x1 + $x2) / 2.0}]
        set y [expr {$left_y + ($y1 + $y2) / 2.0}]
        set y_rail [dict get $rails $rail]
        if {$from < 3} {stack $x $y $from 3}
        wire metal3 $x $y $x $y_rail
        stack $x $y_rail 3 4
        wire metal4 $x $y_rail 0 $y_rail
    }

    # END CELL
    set end [expr {[dict get $plan columns] * [dict get $plan pitch]}]
    set tap_vdd [expr {$right_x + 0.5}]
    set tap_vss [expr {$right_x + 1.5}]
    stack $tap_vdd [dict get $rails VDD_LOW] 1 4
    paint_box metal4 $end [expr {[dict get $rails VDD_LOW] - 0.15}] $tap_vdd [expr {[dict get $rails VDD_LOW] + 0.15}]
    set vss_tap_y [expr {$right_y + [port_y edge_right VSS]}]
    stack $tap_vss $vss_tap_y 1 3
    paint_box metal3 [expr {$tap_vss - 0.15}] $vss_tap_y [expr {$tap_vss + 0.15}] [dict get $rails VSS]
    stack $tap_vss [dict get $rails VSS] 3 4
    paint_box metal4 $end [expr {[dict get $rails VSS] - 0.15}] $tap_vss [expr {[dict get $rails VSS] + 0.15}]
}
