# Guard ring of tap diffusion, contacts and Metal1 around an inner box (um).
# kind is n (N+ tie in an n-well) or p (P+ substrate tie), on thick-oxide taps.
proc coitile::guard_ring {kind x1 y1 x2 y2 width} {
    switch -- $kind {
        n {set diff hvnsubdiff; set cont hvnsubdiffcont}
        p {set diff hvpsubdiff; set cont hvpsubdiffcont}
        default {error "guard_ring: kind must be n or p, not '$kind'"}
    }
    set cut [rule contact]
    set edge [rule diff_contact]
    set width [expr {max($width, $cut + 2 * $edge)}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # DIFFUSION AND METAL
    foreach layer [list $diff metal1] {
        paint_box $layer $ox1 $oy1 $ox2 $y1
        paint_box $layer $ox1 $y2 $ox2 $oy2
        paint_box $layer $ox1 $y1 $x1 $y2
        paint_box $layer $x2 $y1 $ox2 $y2
    }

    # CONTACT STRIPS
    # Side strips stop one contact space short of the top and bottom strips,
    # so that each strip gets its own grid of cuts.
    set inset [expr {($width - $cut) / 2.0}]
    set gap [rule contact_space]
    paint_box $cont [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]
    paint_box $cont [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    paint_box $cont [expr {$ox1 + $inset}] [expr {$y1 - $inset + $gap}] [expr {$x1 - $inset}] [expr {$y2 + $inset - $gap}]
    paint_box $cont [expr {$x2 + $inset}] [expr {$y1 - $inset + $gap}] [expr {$ox2 - $inset}] [expr {$y2 + $inset - $gap}]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Straight tap of the same make as the ring over a box, with Metal1 on it
# stretched to x1 and x2 of the rail (um)
proc coitile::tap_strip {kind x1 y1 x2 y2 {rail_x1 {}} {rail_x2 {}}} {
    switch -- $kind {
        n {set diff hvnsubdiff; set cont hvnsubdiffcont}
        p {set diff hvpsubdiff; set cont hvpsubdiffcont}
        default {error "tap_strip: kind must be n or p, not '$kind'"}
    }
    if {$rail_x1 eq ""} {set rail_x1 $x1}
    if {$rail_x2 eq ""} {set rail_x2 $x2}
    set edge [rule diff_contact]
    paint_box $diff $x1 $y1 $x2 $y2
    paint_box metal1 $rail_x1 $y1 $rail_x2 $y2
    paint_box $cont [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
}
