proc coitile::line_buffer_uses {} {
    return {lb_array wl_driver lb_control write_driver rbl_precharge read_buffer}
}

proc coitile::line_buffer_defaults {} {
    return [dict create gap 1.0 side_gap 3.0 track 0.5 label 0.3]
}

# Floor plan of the line buffer in um, with the array's lower left corner at
# the origin. The word line drivers stand in a column left of the array, two
# words to a cell, with the clock control below them. The write drivers form
# a row above the array, the RBL precharge and the read buffers two rows
# below it, one cell to a bit.
proc coitile::line_buffer_plan {{params {}}} {
    set p [dict merge [line_buffer_defaults] $params]
    dict with p {}
    set cell [bitcell_8t_plan]
    set pitch [dict get $cell width]
    set row [dict get $cell height]
    set array_width [expr {8 * $pitch}]
    set array_height [expr {16 * $row}]

    lassign [port_box wl_driver WWL0] - - driver_width -
    lassign [port_box lb_control WCLK] - - - control_top
    lassign [cell_box lb_control] - control_bottom - -
    lassign [port_box write_driver D] - - - writer_height
    lassign [port_box rbl_precharge RBL] - - - precharge_height
    lassign [port_box read_buffer RBL] - - - reader_height

    set column_x [expr {-$side_gap - $driver_width}]
    set reader_y [expr {-$gap - $precharge_height - $reader_height}]
    return [dict merge $p [dict create \
        pitch $pitch row $row array_width $array_width array_height $array_height \
        column_x $column_x driver_height [expr {2 * $row}] \
        control_y [expr {-$control_top}] \
        writer_y [expr {$array_height + $gap}] writer_height $writer_height \
        precharge_y [expr {-$gap - $precharge_height}] reader_y $reader_y]]
}

proc coitile::line_buffer_draw {{params {}}} {
    set plan [line_buffer_plan $params]
    dict with plan {}
    set cell [bitcell_8t_plan]

    # PLACEMENT
    place_cell lb_array 0 0
    for {set pair 0} {$pair < 8} {incr pair} {
        if {$pair % 2} {
            place_cell wl_driver $column_x [expr {($pair + 1) * $driver_height}] v
        } else {
            place_cell wl_driver $column_x [expr {$pair * $driver_height}]
        }
    }
    place_cell lb_control $column_x $control_y
    for {set bit 0} {$bit < 8} {incr bit} {
        set orient [expr {$bit % 2 ? "h" : "0"}]
        set x [expr {($bit + $bit % 2) * $pitch}]
        place_cell write_driver $x $writer_y $orient
        place_cell rbl_precharge $x $precharge_y $orient
        place_cell read_buffer $x $reader_y $orient
    }

    line_buffer_word_lines $plan
    line_buffer_bit_lines $plan $cell
    line_buffer_clocks $plan
    line_buffer_supplies $plan $cell
    line_buffer_ports $plan
}

# A leaf's port box in the line buffer, for a leaf placed at x, y in one of
# the orientations above
proc coitile::line_buffer_port {leaf port x y {orient 0}} {
    lassign [port_box $leaf $port] x1 y1 x2 y2
    switch -- $orient {
        0 {return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]}
        h {return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]}
        v {return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]}
    }
}

# Word of a driver port: the lower slot of an even pair and the upper slot of
# an odd one serve the pair's lower word
proc coitile::line_buffer_word {pair slot} {
    return [expr {2 * $pair + ($pair % 2 ? 1 - $slot : $slot)}]
}

# WORD LINES
proc coitile::line_buffer_word_lines {plan} {
    dict with plan {}
    for {set pair 0} {$pair < 8} {incr pair} {
        lassign [line_buffer_driver_origin $plan $pair] x y orient
        foreach net {WWL0 RWL0 WWL1 RWL1} {
            lassign [line_buffer_port wl_driver $net $x $y $orient] x1 y1 x2 y2
            paint_box metal3 $x2 $y1 $label $y2
        }
    }
}

proc coitile::line_buffer_driver_origin {plan pair} {
    dict with plan {}
    if {$pair % 2} {
        return [list $column_x [expr {($pair + 1) * $driver_height}] v]
    }
    return [list $column_x [expr {$pair * $driver_height}] 0]
}

# BIT LINES
# WBL, WBLB and VDD rise to the write drivers, RBL and VDD fall to the
# precharge, each on Metal2 across the gap
proc coitile::line_buffer_bit_lines {plan cell} {
    dict with plan {}
    set half [expr {[dict get $cell bit_line] / 2.0}]
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach column {wbl wblb vdd} {
            set xc [lb_array_bit_x $cell $bit $column]
            paint_box metal2 [expr {$xc - $half}] [expr {$array_height - $label}] [expr {$xc + $half}] $writer_y
        }
        foreach column {rbl vdd} {
            set xc [lb_array_bit_x $cell $bit $column]
            paint_box metal2 [expr {$xc - $half}] [expr {-$gap}] [expr {$xc + $half}] $label
        }
    }
}
