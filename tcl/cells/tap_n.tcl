proc coitile::tap_n_defaults {} {
    return [dict create width 12.0 tap 0.30]
}

# N+ well tie across the slice pitch, so that abutted taps form one VDD rail
proc coitile::tap_n_draw {{params {}}} {
    set p [dict merge [tap_n_defaults] $params]
    dict with p {}
    set well [rule well_tie_hv]
    set height [expr {$tap + 2 * $well}]
    paint_box nwell 0 0 $width $height
    tap_strip n $well $well [expr {$width - $well}] [expr {$well + $tap}] 0 $width
    label_box VDD metal1 0 $well 0.3 [expr {$well + $tap}]
    return [list 0 0 $width $height]
}
