proc coitile::lb_array_uses {} {
    return {bitcell_8t}
}

proc coitile::lb_array_defaults {} {
    return [dict create words 16 bits 8 label 0.3]
}

# Bitcell array of the line buffer, one word to a row. Odd bits are mirrored
# about their left edge and odd words about their lower edge, so that
# neighbours share contacts, VSS rails and n-wells, as in bitcell_tile2x2.
proc coitile::lb_array_draw {{params {}}} {
    set p [dict merge [lb_array_defaults] $params]
    dict with p {}
    set plan [bitcell_8t_plan]
    set width [dict get $plan width]
    set height [dict get $plan height]

    # PLACEMENT
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign [lb_array_slot $plan $word $bit] orient child_x child_y
            box values 0 0 0 0
            getcell bitcell_8t $orient child 0 0 parent ${child_x}um ${child_y}um
        }
    }

    # PORTS
    set word_half [expr {[dict get $plan word_line] / 2.0}]
    set bit_half [expr {[dict get $plan bit_line] / 2.0}]
    for {set word 0} {$word < $words} {incr word} {
        foreach net {WWL RWL} {
            set yc [lb_array_word_y $plan $word [string tolower $net]]
            set box [list 0 [expr {$yc - $word_half}] $label [expr {$yc + $word_half}]]
            paint_box metal3 {*}$box
            label_box $net\[$word\] metal3 {*}$box
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach net {WBL WBLB RBL} {
            set xc [lb_array_bit_x $plan $bit [string tolower $net]]
            set box [list [expr {$xc - $bit_half}] 0 [expr {$xc + $bit_half}] $label]
            paint_box metal2 {*}$box
            label_box $net\[$bit\] metal2 {*}$box
        }
        set xc [lb_array_bit_x $plan $bit vdd]
        set box [list [expr {$xc - $bit_half}] 0 [expr {$xc + $bit_half}] $label]
        paint_box metal2 {*}$box
        label_box VDD metal2 {*}$box
    }
    set rail [expr {[dict get $plan rail] / 2.0}]
    set box [list 0 [expr {-$rail}] $label $rail]
    paint_box metal3 {*}$box
    label_box VSS metal3 {*}$box
}

# Orientation of the cell of a word and bit, and where its origin lands
proc coitile::lb_array_slot {plan word bit} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set flip_x [expr {$bit % 2}]
    set flip_y [expr {$word % 2}]
    set orient [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
    return [list $orient [expr {($bit + $flip_x) * $width}] [expr {($word + $flip_y) * $height}]]
}

# Centre of a bit column's line (rbl, wbl, wblb, vdd or vss strap) in the array
proc coitile::lb_array_bit_x {plan bit column} {
    set width [dict get $plan width]
    set xc [dict get $plan x $column]
    if {$bit % 2} {set xc [expr {$width - $xc}]}
    return [expr {$bit * $width + $xc}]
}

# Centre of a word's line (wwl or rwl) in the array
proc coitile::lb_array_word_y {plan word row} {
    set height [dict get $plan height]
    set yc [dict get $plan y $row]
    if {$word % 2} {set yc [expr {$height - $yc}]}
    return [expr {$word * $height + $yc}]
}
