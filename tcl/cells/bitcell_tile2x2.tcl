proc coitile::bitcell_tile2x2_uses {} {
    return {bitcell_8t}
}

proc coitile::bitcell_tile2x2_defaults {} {
    return [dict create label 0.3]
}

# Two words of two bits by abutment. The second bit is the cell mirrored about
# its right edge and the second word the cell mirrored about its top edge, so
# that both share the contacts and VSS rail of those edges. Each port is
# labelled on a piece of its own metal over the cell's line.
proc coitile::bitcell_tile2x2_draw {{params {}}} {
    set p [dict merge [bitcell_tile2x2_defaults] $params]
    dict with p {}
    set plan [bitcell_8t_plan]
    set width [dict get $plan width]
    set height [dict get $plan height]

    # PLACEMENT
    foreach {orient child_x child_y} [list 0 0 0  h $width 0  v 0 $height  180 $width $height] {
        box values 0 0 0 0
        getcell bitcell_8t $orient child ${child_x}um ${child_y}um parent ${child_x}um ${child_y}um
    }

    # PORTS
    set x [dict get $plan x]
    set y [dict get $plan y]
    set word_half [expr {[dict get $plan word_line] / 2.0}]
    set bit_half [expr {[dict get $plan bit_line] / 2.0}]
    foreach word {0 1} {
        foreach net {WWL RWL} {
            set yc [dict get $y [string tolower $net]]
            if {$word == 1} {set yc [expr {2 * $height - $yc}]}
            set box [list 0 [expr {$yc - $word_half}] $label [expr {$yc + $word_half}]]
            paint_box metal3 {*}$box
            label_box $net$word metal3 {*}$box
        }
    }
    foreach bit {0 1} {
        foreach net {WBL WBLB RBL} {
            set xc [dict get $x [string tolower $net]]
            if {$bit == 1} {set xc [expr {2 * $width - $xc}]}
            set box [list [expr {$xc - $bit_half}] 0 [expr {$xc + $bit_half}] $label]
            paint_box metal2 {*}$box
            label_box $net$bit metal2 {*}$box
        }
    }
    foreach xc [list [dict get $x vdd] [expr {2 * $width - [dict get $x vdd]}]] {
        set box [list [expr {$xc - $bit_half}] 0 [expr {$xc + $bit_half}] $label]
        paint_box metal2 {*}$box
        label_box VDD metal2 {*}$box
    }
    set rail [expr {[dict get $plan rail] / 2.0}]
    set box [list 0 [expr {-$rail}] $label $rail]
    paint_box metal3 {*}$box
    label_box VSS metal3 {*}$box
}
