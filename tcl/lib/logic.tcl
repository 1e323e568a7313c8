proc coitile::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Vertical gate from y1 to y2, with a channel of the given type over each
# diffusion span (type low high)
proc coitile::logic_gate {xc length y1 y2 channels} {
    set half [expr {$length / 2.0}]
    paint_box poly [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    foreach {type low high} $channels {
        paint_box $type [expr {$xc - $half}] $low [expr {$xc + $half}] $high
    }
}

proc coitile::logic_poly_contact {xc yc} {
    set half [expr {[rule contact] / 2.0}]
    set pad [expr {$half + [rule diff_contact]}]
    paint_box poly [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
    paint_box polycont [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# As many contacts as fit between the diffusion edges low and high, spread
# evenly; returns their centres
proc coitile::logic_contacts {type xc low high} {
    set size [rule contact]
    set half [expr {$size / 2.0}]
    set span [expr {$high - $low - 2 * [rule diff_contact]}]
    set count [expr {int(($span + [rule contact_space]) / ($size + [rule contact_space]) + 1e-6)}]
    if {$count < 1} {error "no contact fits between $low and $high"}
    set pitch [expr {$count > 1 ? floor(($span - $size) / ($count - 1) * 200.0) / 200.0 : 0}]
    set first [snap [expr {($low + $high) / 2.0 - ($count - 1) * $pitch / 2.0}]]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$first + $i * $pitch}]
        paint_box $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
        lappend centres $yc
    }
    return $centres
}

# Box of the given width and height about a centre
proc coitile::centred_box {layer xc yc width height} {
    paint_box $layer [expr {$xc - $width / 2.0}] [expr {$yc - $height / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {$yc + $height / 2.0}]
}

# Vertical line of the given width from y1 to y2
proc coitile::vline {layer xc y1 y2 width} {
    paint_box $layer [expr {$xc - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$xc + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc coitile::hline {layer yc x1 x2 width} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {$yc - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$yc + $width / 2.0}]
}

# Via1 and via2 on one spot, with a Metal2 pad of minimum area between them
proc coitile::logic_stack {xc yc} {
    via1 $xc $yc
    centred_box metal2 $xc $yc 0.30 0.50
    via2 $xc $yc
}
