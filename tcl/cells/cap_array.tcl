proc coitile::cap_array_uses {} {
    return cap_unit
}

proc coitile::cap_array_defaults {} {
    return [dict create \
        units   2 \
        spacing 0.60 \
    ]
}

# The units stand side by side at the MIM spacing (MIM.b). Their bottom
# plates overlap into one Metal5 sheet, and one TopMetal1 sheet covers both
# top plates, because two plates at 1.0 um would break the TopMetal1 space.
proc coitile::cap_array_draw {{params {}}} {
    set p [dict merge [cap_array_defaults] $params]
    dict with p {}

    # UNITS
    lassign [cap_unit_extent cap_unit_mim mimcap] mim_x1 mim_y1 mim_x2 mim_y2
    lassign [cap_unit_extent cap_unit metal5] border_x1 border_y1 border_x2 border_y2
    lassign [cap_unit_extent cap_unit metal6] top_x1 top_y1 top_x2 top_y2
    set mim_width [expr {$mim_x2 - $mim_x1}]
    set pitch [expr {$mim_width + $spacing}]
    for {set unit 0} {$unit < $units} {incr unit} {
        box values 0 0 0 0
        getcell cap_unit child 0 0 parent [expr {$unit * $pitch}]um 0um
    }
    set last [expr {($units - 1) * $pitch}]
    set cell_x2 [expr {$last + $mim_width + 2 * ($border_x2 - $border_x1)}]
    set cell_y2 $border_y2

    # PLATES AND PORTS
    paint_box metal6 $top_x1 $top_y1 [expr {$last + $top_x2}] $top_y2
    label_box TOP metal6 $top_x1 $top_y1 [expr {$last + $top_x2}] $top_y2
    paint_box metal5 $border_x1 $border_y1 $border_x2 $border_y2
    label_box BOT metal5 $border_x1 $border_y1 $border_x2 $border_y2
    return [list 0 0 $cell_x2 $cell_y2]
}
