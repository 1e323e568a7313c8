proc coitile::rbl_precharge_defaults {} {
    set device [sizing rbl_precharge_p]
    return [dict create \
        w          [dict get $device w] \
        l          [dict get $device l] \
        fingers    2 \
        width      4.56 \
        well       0.31 \
        clear      0.30 \
        strip_x    1.20 \
        rbl_x      0.72 \
        vdd_x      2.85 \
        gate_x     2.83 \
        tap_x      3.60 \
        line       0.20 \
    ]
}

# Plan of the RBL precharge, in um from the lower left corner. The pmos is
# drawn as two fingers on one strip along x, VDD on both ends and RBL in the
# middle. A poly bar on the bottom edge joins the gates to their contact
# right of the strip, and a Metal1 bar above the strip joins the sources.
# The top 0.3 um stays clear of everything but the two Metal2 lines that the
# tiler extends up into the array.
proc coitile::rbl_precharge_plan {{params {}}} {
    set p [dict merge [rbl_precharge_defaults] $params]
    dict with p {}
    set finger [expr {$w / $fingers}]
    set step [expr {$l / 2.0 + 0.11 + [rule contact] / 2.0}]  ;# Cnt.f
    set edge [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set columns {}
    set xc [expr {$strip_x + $edge}]
    for {set column 0} {$column <= 2 * $fingers} {incr column} {
        lappend columns $xc
        set xc [expr {$xc + $step}]
    }
    set strip_end [expr {[lindex $columns end] + $edge}]
    set strip_top [expr {$well + $finger}]
    set well_top [expr {$strip_top + $well}]
    set height [expr {$well_top + $clear}]
    return [dict merge $p [dict create finger $finger columns $columns strip_end $strip_end \
        strip_top $strip_top well_top $well_top height $height row [expr {$well + $finger / 2.0}]]]
}

proc coitile::rbl_precharge_draw {{params {}}} {
    set plan [rbl_precharge_plan $params]
    dict with plan {}
    set half [expr {[rule contact] / 2.0}]
    set via_half [expr {[rule via] / 2.0}]
    set side [expr {$via_half + 0.01}]
    set end [expr {$via_half + 0.05}]
    set pad [bitcell_pad]
    set bar [expr {$row + $side + 0.21 + $half}]  ;# M1.b above the drain pad
    set gate_y [expr {$half + [rule diff_contact] + 0.05}]

    # DEVICE
    paint_box pdiff $strip_x $well $strip_end $strip_top
    foreach {source gate} $columns {
        if {$gate eq ""} break
        paint_box poly [expr {$gate - $l / 2.0}] 0 [expr {$gate + $l / 2.0}] [expr {$strip_top + 0.18}]
        paint_box pmos [expr {$gate - $l / 2.0}] $well [expr {$gate + $l / 2.0}] $strip_top
    }
    paint_box poly [expr {[lindex $columns 1] - $l / 2.0}] 0 $gate_x [expr {$well - 0.18}]
    foreach {xc unused} $columns {
        bitcell_contact pdiffc $xc $row
    }

    # WELL AND TIE
    paint_box nwell [expr {$strip_x - $well}] 0 $width $well_top
    set tap 0.35
    paint_box nsubdiff [expr {$tap_x - $tap / 2.0}] [expr {$row - $tap / 2.0}] \
        [expr {$tap_x + $tap / 2.0}] [expr {$row + $tap / 2.0}]
    bitcell_contact nsubdiffcont $tap_x $row 1
    paint_box metal1 [expr {$tap_x - $pad}] $row [expr {$tap_x + $pad}] [expr {$bar + $half}]

    # VDD
    # The sources rise to a Metal1 bar above the strip, which takes the
    # n-well tie and the VDD line.
    for {set column 0} {$column < [llength $columns]} {incr column 4} {
        set xc [lindex $columns $column]
        paint_box metal1 [expr {$xc - $half}] [expr {$row - $half - [rule metal1_via]}] [expr {$xc + $half}] [expr {$bar + $half}]
    }
    paint_box metal1 [expr {[lindex $columns 0] - $half}] [expr {$bar - $half}] [expr {$tap_x + $half}] [expr {$bar + $half}]
    paint_box metal1 [expr {$vdd_x - $end}] [expr {$bar - $side}] [expr {$vdd_x + $end}] [expr {$bar + $side}]
    via1 $vdd_x $bar
    paint_box metal2 [expr {$vdd_x - $pad}] [expr {$bar - $end}] [expr {$vdd_x + $pad}] $well_top
    paint_box metal2 [expr {$vdd_x - $line / 2.0}] [expr {$bar - $end}] [expr {$vdd_x + $line / 2.0}] $height
    via2 $vdd_x $bar
    paint_box metal3 0 [expr {$bar - $line / 2.0}] $width [expr {$bar + $line / 2.0}]

    # RBL
    set drain [lindex $columns $fingers]
    paint_box metal1 [expr {$drain - $end}] [expr {$row + $side - 0.315}] [expr {$drain + $end}] [expr {$row + $side}]
    via1 $drain $row
    paint_box metal2 [expr {$rbl_x - $line / 2.0}] 0 [expr {$rbl_x + $line / 2.0}] $height
    paint_box metal2 $rbl_x [expr {$row - $line / 2.0}] [expr {$drain + $end}] [expr {$row + $line / 2.0}]

    # PCB
    bitcell_gate_contact $gate_x $gate_y
    paint_box metal1 [expr {$gate_x - $end}] [expr {$gate_y - 0.15}] [expr {$gate_x + $end}] [expr {$gate_y + 0.16}]
    via1 $gate_x $gate_y
    paint_box metal2 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.145}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.335}]
    via2 $gate_x $gate_y
    paint_box metal3 0 [expr {$gate_y - $line / 2.0}] $width [expr {$gate_y + $line / 2.0}]

    # PORTS
    set edge 0.3
    label_box RBL metal2 [expr {$rbl_x - $line / 2.0}] [expr {$height - $edge}] [expr {$rbl_x + $line / 2.0}] $height
    label_box VDD metal2 [expr {$vdd_x - $line / 2.0}] [expr {$height - $edge}] [expr {$vdd_x + $line / 2.0}] $height
    label_box PCB metal3 0 [expr {$gate_y - $line / 2.0}] $edge [expr {$gate_y + $line / 2.0}]
    return [list 0 0 $width $height]
}
