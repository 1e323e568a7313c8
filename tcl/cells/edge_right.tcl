proc coitile::edge_right_defaults {} {
    return [dict create width 2.0 tap 0.30]
}

# Strip end: a well tie and a substrate tie that close the rails
proc coitile::edge_right_draw {{params {}}} {
    set p [dict merge [edge_right_defaults] $params]
    dict with p {}
    set well [rule well_tie_hv]
    set top [expr {$tap + 2 * $well}]
    paint_box nwell 0 0 $width $top
    tap_strip n $well $well [expr {$width - $well}] [expr {$well + $tap}] 0 $width
    set y_p [expr {-$well - $tap}]
    tap_strip p 0 $y_p $width [expr {-$well}]
    label_box VDD metal1 0 $well 0.3 [expr {$well + $tap}]
    label_box VSS metal1 0 $y_p 0.3 [expr {-$well}]
    return [list 0 $y_p $width $top]
}
