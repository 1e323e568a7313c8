proc coitile::cap_unit_defaults {} {
    set size [sizing cap_unit]
    return [dict create \
        model [dict get $size model] \
        w     [dict get $size w] \
        l     [dict get $size l] \
    ]
}

# Box of one layer in a leaf cell (um). The top plate is the residue of the
# MIM contact, so it is found as mimcc rather than metal6.
proc coitile::cap_unit_extent {cell layer} {
    set parent [cellname list self]
    load $cell
    select top cell
    select area $layer
    units microns
    set extent [select bbox]
    select clear
    load $parent
    return $extent
}

# The kit's generator centres the device on its origin. The unit is shifted
# so that the bottom plate starts at (0, 0).
proc coitile::cap_unit_draw {{params {}}} {
    set p [dict merge [cap_unit_defaults] $params]
    dict with p {}

    # DEVICE
    # guard must stay 0, because a ring turns the device into a cap_rfcmim.
    set parent [cellname list self]
    set device [sg13g2::${model}_defaults]
    dict set device w $w
    dict set device l $l
    dict set device guard 0
    dict set device doports 0
    box values 0 0 0 0
    magic::gencell sg13g2::$model scratch_plates {*}$device
    set made [lindex [cellname list children $parent] end]
    select cell scratch_plates
    delete
    cellname rename $made cap_unit_mim

    lassign [cap_unit_extent cap_unit_mim metal5] bottom_x1 bottom_y1 bottom_x2 bottom_y2
    lassign [cap_unit_extent cap_unit_mim mimcap] mim_x1
    lassign [cap_unit_extent cap_unit_mim mimcc] top_x1 top_y1 top_x2 top_y2
    set dx [expr {-$bottom_x1}]
    set dy [expr {-$bottom_y1}]
    box values 0 0 0 0
    getcell cap_unit_mim child 0 0 parent ${dx}um ${dy}um

    # PORTS
    set top [list [expr {$top_x1 + $dx}] [expr {$top_y1 + $dy}] [expr {$top_x2 + $dx}] [expr {$top_y2 + $dy}]]
    set cell_x2 [expr {$bottom_x2 + $dx}]
    set cell_y2 [expr {$bottom_y2 + $dy}]
    paint_box metal6 {*}$top
    label_box TOP metal6 {*}$top
    set border [expr {$mim_x1 + $dx}]
    paint_box metal5 0 0 $border $cell_y2
    label_box BOT metal5 0 0 $border $cell_y2
    return [list 0 0 $cell_x2 $cell_y2]
}
