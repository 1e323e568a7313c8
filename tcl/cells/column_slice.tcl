proc coitile::column_slice_uses {} {
    return {tgate tail_source input_pair load_mirror cap_array column_slice_wiring}
}

proc coitile::column_slice_defaults {} {
    return [dict create label 0.3]
}

# Places the leaves and the wiring at the offsets of the floor plan and labels
# the ports. It draws no wire of its own beyond the metal under each label.
proc coitile::column_slice_draw {{params {}}} {
    set p [dict merge [column_slice_defaults] $params]
    dict with p {}
    set plan [slice_plan]
    set pitch [dict get $plan pitch]
    set top [dict get $plan height]

    # PLACEMENT
    foreach {instance cell} {
        read tgate  sample tgate  tail tail_source  load load_mirror  pair input_pair
        hold cap_array  band2 cap_array  band1 cap_array
    } {
        place_cell $cell {*}[dict get $plan $instance]
    }
    place_cell column_slice_wiring 0 0

    # PORTS
    set wiring [column_slice_wiring_defaults]
    set rails [dict remove [dict get $plan rails] VDD_LOW]
    dict for {name y} $rails {
        paint_box metal4 0 [expr {$y - 0.15}] $label [expr {$y + 0.15}]
        label_box $name metal4 0 [expr {$y - 0.15}] $label [expr {$y + 0.15}]
    }
    set col_x [dict get $wiring col_x]
    paint_box metal3 [expr {$col_x - 0.15}] [expr {$top - $label}] [expr {$col_x + 0.15}] $top
    label_box COL metal3 [expr {$col_x - 0.15}] [expr {$top - $label}] [expr {$col_x + 0.15}] $top
    foreach {name layer instance port} {RDB metal3 read CKB RD metal2 read CK} {
        set x [lindex [slice_port $plan $instance tgate $port] 0]
        paint_box $layer [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $label
        label_box $name $layer [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $label
    }
    return [list 0 0 $pitch $top]
}
