namespace eval coitile {
    variable rules [dict create \
        contact        0.16 \
        contact_space  0.18 \
        diff_contact   0.07 \
        metal1_via     0.05 \
        via            0.20 \
        metal_width    0.20 \
        gate_contact   0.19 \
        well_tie_hv    0.62 \
        well_pdiff_hv  0.62 \
        well_space     1.80 \
        well_tap_hv    0.62 \
    ]
}

proc coitile::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Paint one layer over a box given in um
proc coitile::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc coitile::label_box {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc coitile::pad1 {xc yc} {
    set half [expr {[rule via] / 2.0 + [rule metal1_via]}]
    paint_box metal1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc coitile::via1 {xc yc} {
    set half [expr {[rule via] / 2.0}]
    paint_box via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc coitile::via2 {xc yc} {
    set half [expr {[rule via] / 2.0}]
    paint_box via2 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc coitile::via3 {xc yc} {
    set half [expr {[rule via] / 2.0}]
    paint_box via3 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# VIA STACKS
# Metal n sits on layer metal$n; via$n joins metal$n and metal$n+1. Pads of
# 0.38 um meet the minimum area of Metal2 to Metal5.
proc coitile::stack {xc yc from to {first_pad {}}} {
    for {set level $from} {$level < $to} {incr level} {
        set pad [expr {$level == 1 ? 0.15 : 0.19}]
        if {$level == $from && $first_pad ne ""} {set pad $first_pad}
        paint_box metal$level [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
        set half [expr {$level == 5 ? 0.31 : [rule via] / 2.0}]
        paint_box via$level [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    }
    set pad [expr {$to == 6 ? 0.82 : ($to == 1 ? 0.15 : 0.19)}]
    paint_box metal$to [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
}

# Wire of width 0.3 um between two points on one metal, as an L when they differ in both
proc coitile::wire {layer x1 y1 x2 y2 {half 0.15}} {
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    paint_box $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
}
