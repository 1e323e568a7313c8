proc coitile::column_strip16_uses {} {
    return {column_slice edge_left edge_right column_strip16_wiring}
}

proc coitile::column_strip16_defaults {} {
    return [dict create label 0.3]
}

# Sixteen slices by abutment, the bias cell on the left and the end cell on
# the right, with their wiring cell, and the strip's ports labelled. SMP is
# the input of the clock drivers in the bias cell, and the SMP and SMPB rails
# that they drive stay inside the strip.
proc coitile::column_strip16_draw {{params {}}} {
    set p [dict merge [column_strip16_defaults] $params]
    dict with p {}
    set plan [strip_plan]
    set pitch [dict get $plan pitch]
    set columns [dict get $plan columns]
    set rails [slice_rails]

    # PLACEMENT
    for {set column 0} {$column < $columns} {incr column} {
        place_cell column_slice [expr {$column * $pitch}] 0
    }
    place_cell edge_left {*}[dict get $plan left]
    place_cell edge_right {*}[dict get $plan right]
    place_cell column_strip16_wiring 0 0

    # PORTS
    set top [dict get $plan y2]
    lassign [port_box column_slice COL] col_x1 col_y1 col_x2 col_y2
    lassign [port_box column_slice RD] rd_x1 rd_y1 rd_x2 rd_y2
    lassign [port_box column_slice RDB] rdb_x1 rdb_y1 rdb_x2 rdb_y2
    for {set column 0} {$column < $columns} {incr column} {
        set dx [expr {$column * $pitch}]
        foreach {name layer x1 y1 x2 y2} [list COL metal3 $col_x1 $col_y1 $col_x2 $col_y2 \
                RD metal2 $rd_x1 $rd_y1 $rd_x2 $rd_y2 RDB metal3 $rdb_x1 $rdb_y1 $rdb_x2 $rdb_y2] {
            set box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
            paint_box $layer {*}$box
            label_box "$name\[$column\]" $layer {*}$box
        }
    }
    foreach name {OUT VDD VSS} {
        set y [dict get $rails $name]
        paint_box metal4 0 [expr {$y - 0.15}] $label [expr {$y + 0.15}]
        label_box $name metal4 0 [expr {$y - 0.15}] $label [expr {$y + 0.15}]
    }
    lassign [dict get $plan left] left_x left_y
    foreach name {IBIAS SMP} {
        lassign [port_box edge_left $name] x1 y1 x2 y2
        set box [list [expr {$left_x + $x1}] [expr {$left_y + $y1}] [expr {$left_x + $x2}] [expr {$left_y + $y2}]]
        paint_box metal2 {*}$box
        label_box $name metal2 {*}$box
    }
}
