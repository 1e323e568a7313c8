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
    lassign [cell_box lb_control] - - - control_top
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

# A Metal3 line of a leaf across the whole row, as a y range in the line buffer
proc coitile::line_buffer_row_line {leaf port row_y} {
    lassign [port_box $leaf $port] - y1 - y2
    return [list [expr {$row_y + $y1}] [expr {$row_y + $y2}]]
}

# SUPPLIES
# The array's VSS mesh meets the periphery through Metal4 straps at each bit's
# strap column, down onto the read buffers' VSS line and up onto the write
# drivers'. The column's Metal2 supply lines rise past the array to the write
# drivers' rails.
proc coitile::line_buffer_supplies {plan cell} {
    dict with plan {}
    set strap [expr {[dict get $cell bit_line] / 2.0}]
    lassign [line_buffer_row_line write_driver VSS $writer_y] top_vss_y1 top_vss_y2
    lassign [line_buffer_row_line read_buffer VSS $reader_y] low_vss_y1 low_vss_y2
    set top_vss [expr {($top_vss_y1 + $top_vss_y2) / 2.0}]
    set low_vss [expr {($low_vss_y1 + $low_vss_y2) / 2.0}]
    for {set bit 0} {$bit < 8} {incr bit} {
        set xc [lb_array_bit_x $cell $bit vss]
        paint_box metal4 [expr {$xc - $strap}] [expr {$low_vss - 0.15}] [expr {$xc + $strap}] $label
        paint_box metal4 [expr {$xc - $strap}] [expr {$array_height - $label}] [expr {$xc + $strap}] [expr {$top_vss + 0.15}]
        via3 $xc $low_vss
        via3 $xc $top_vss
    }

    lassign [line_buffer_port wl_driver VDD $column_x 0] vdd_x1 - vdd_x2 -
    lassign [line_buffer_port wl_driver VSS $column_x 0] vss_x1 - vss_x2 -
    set writer [write_driver_plan]
    set vdd_y [expr {$writer_y + [dict get $writer y vdd_rail]}]
    set vdd_y1 [expr {$vdd_y - [dict get $writer rail] / 2.0}]
    set vdd_y2 [expr {$vdd_y + [dict get $writer rail] / 2.0}]
    set vdd_x [expr {($vdd_x1 + $vdd_x2) / 2.0}]
    set vss_x [expr {($vss_x1 + $vss_x2) / 2.0}]
    paint_box metal2 $vdd_x1 $array_height $vdd_x2 $vdd_y2
    paint_box metal2 $vss_x1 $array_height $vss_x2 $top_vss_y2
    paint_box metal3 [expr {$vdd_x - 0.19}] $vdd_y1 $label $vdd_y2
    paint_box metal3 [expr {$vss_x - 0.19}] $top_vss_y1 $label $top_vss_y2
    via2 $vdd_x $vdd_y
    via2 $vss_x $top_vss
}

# CLOCKS AND WRITE ENABLE
# WCLK and RCLK join the driver column by abutment. WE climbs on Metal2 left
# of the column to the write drivers' line; RCLK, RCLKB and PCB cross the gap
# beside the control to the lower rows, each through its own Metal2 jog, or
# a Metal3 one where the two levels lie too close for two vias.
proc coitile::line_buffer_clocks {plan} {
    dict with plan {}
    lassign [line_buffer_port lb_control WE $column_x $control_y] we_x1 we_y1 we_x2 we_y2
    lassign [line_buffer_row_line write_driver WE $writer_y] top_y1 top_y2
    set we_x [expr {$column_x - 2 * $track}]
    set we_low [expr {($we_y1 + $we_y2) / 2.0}]
    set we_high [expr {($top_y1 + $top_y2) / 2.0}]
    vline metal2 $we_x [expr {$we_low - 0.15}] [expr {$we_high + 0.15}] 0.20
    paint_box metal3 [expr {$we_x - 0.19}] $we_y1 $we_x2 $we_y2
    paint_box metal3 [expr {$we_x - 0.19}] $top_y1 $label $top_y2
    via2 $we_x $we_low
    via2 $we_x $we_high

    set jog [expr {-$side_gap + $track}]
    foreach {net leaf row_y} [line_buffer_jogs $plan] {
        lassign [line_buffer_port lb_control $net $column_x $control_y] - from_y1 from_x2 from_y2
        lassign [line_buffer_row_line $leaf $net $row_y] to_y1 to_y2
        set from [expr {($from_y1 + $from_y2) / 2.0}]
        set to [expr {($to_y1 + $to_y2) / 2.0}]
        if {abs($to - $from) < 2 * $track} {
            paint_box metal3 $from_x2 $from_y1 [expr {$jog + 0.10}] $from_y2
            paint_box metal3 [expr {$jog - 0.10}] $to_y1 $label $to_y2
            vline metal3 $jog [expr {min($from_y1, $to_y1)}] [expr {max($from_y2, $to_y2)}] 0.20
        } else {
            paint_box metal3 $from_x2 $from_y1 [expr {$jog + 0.19}] $from_y2
            paint_box metal3 [expr {$jog - 0.19}] $to_y1 $label $to_y2
            set low [expr {min($from, $to) - 0.15}]
            set high [expr {max(max($from, $to) + 0.15, $low + 0.72)}]
            vline metal2 $jog $low $high 0.20
            via2 $jog $from
            via2 $jog $to
        }
        set jog [expr {$jog + $track}]
    }
}

# Nets from the control to the lower rows, nearest the control first. VDD
# leaves the control level with the read buffers' VSS line, so its jog must
# stand left of the VSS jog.
proc coitile::line_buffer_jogs {plan} {
    dict with plan {}
    return [list VDD read_buffer $reader_y PCB rbl_precharge $precharge_y RCLK read_buffer $reader_y \
        RCLKB read_buffer $reader_y VSS read_buffer $reader_y]
}

# PORTS
# Every port of the macro is labelled over its leaf's own port
proc coitile::line_buffer_ports {plan} {
    dict with plan {}
    for {set pair 0} {$pair < 8} {incr pair} {
        lassign [line_buffer_driver_origin $plan $pair] x y orient
        foreach slot {0 1} {
            set box [line_buffer_port wl_driver SEL$slot $x $y $orient]
            paint_box metal3 {*}$box
            label_box "SEL\[[line_buffer_word $pair $slot]\]" metal3 {*}$box
        }
    }
    foreach net {CLK WE} {
        set box [line_buffer_port lb_control $net $column_x $control_y]
        paint_box metal3 {*}$box
        label_box $net metal3 {*}$box
    }
    foreach net {VDD VSS} {
        set box [line_buffer_port lb_control $net $column_x $control_y]
        paint_box metal3 {*}$box
        label_box $net metal3 {*}$box
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        set orient [expr {$bit % 2 ? "h" : "0"}]
        set x [expr {($bit + $bit % 2) * $pitch}]
        set box [line_buffer_port write_driver D $x $writer_y $orient]
        paint_box metal2 {*}$box
        label_box "D\[$bit\]" metal2 {*}$box
        set box [line_buffer_port read_buffer Q $x $reader_y $orient]
        paint_box metal2 {*}$box
        label_box "Q\[$bit\]" metal2 {*}$box
    }
}
