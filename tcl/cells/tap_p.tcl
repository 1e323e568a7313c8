proc coitile::tap_p_defaults {} {
    return [dict create width 12.0 tap 0.30]
}

# P+ substrate tie across the slice pitch, so that abutted taps form one VSS rail
proc coitile::tap_p_draw {{params {}}} {
    set p [dict merge [tap_p_defaults] $params]
    dict with p {}
    tap_strip p 0 0 $width $tap
    label_box VSS metal1 0 0 0.3 $tap
    return [list 0 0 $width $tap]
}
