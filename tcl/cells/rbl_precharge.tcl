proc coitile::rbl_precharge_defaults {} {
    set device [sizing rbl_precharge_p]
    return [dict create \
        w          [dict get $device w] \
        l          [dict get $device l] \
        width      4.56 \
        well       0.31 \
        clear      0.30 \
        strip_x    1.60 \
        rbl_x      0.72 \
        vdd_x      2.85 \
        gate_x     3.35 \
        tap_x      3.95 \
        line       0.20 \
    ]
}

# Plan of the RBL precharge, in um from the lower left corner. The pmos
# strip runs along x, as wide as the device, with the VDD contacts on the
# lower row, the gate across the middle and the RBL contacts on the upper
# row. The top 0.3 um stays clear of everything but the two Metal2 lines
# that the tiler extends up into the array.
proc coitile::rbl_precharge_plan {{params {}}} {
    set p [dict merge [rbl_precharge_defaults] $params]
    dict with p {}
    set step [expr {$l / 2.0 + 0.11 + [rule contact] / 2.0}]  ;# Cnt.f
    set source [expr {$well + [rule contact] / 2.0 + [rule diff_contact]}]
    set gate [expr {$source + $step}]
    set drain [expr {$gate + $step}]
    set strip_top [expr {$drain + [rule contact] / 2.0 + [rule diff_contact]}]
    set well_top [expr {$strip_top + $well}]
    set height [expr {$well_top + $clear}]
    set y [dict create source $source gate $gate drain $drain]
    return [dict merge $p [dict create y $y strip_top $strip_top well_top $well_top height $height]]
}

proc coitile::rbl_precharge_draw {{params {}}} {
    set plan [rbl_precharge_plan $params]
    dict with plan {}
    set half [expr {[rule contact] / 2.0}]
    set via_half [expr {[rule via] / 2.0}]
    set side [expr {$via_half + 0.01}]
    set end [expr {$via_half + 0.05}]
    set pad [bitcell_pad]
    set source [dict get $y source]
    set gate [dict get $y gate]
    set drain [dict get $y drain]
    set strip_end [expr {$strip_x + $w}]

    # DEVICE
    paint_box pdiff $strip_x $well $strip_end $strip_top
    paint_box poly [expr {$strip_x - 0.18}] [expr {$gate - $l / 2.0}] [expr {$gate_x + $half + [rule diff_contact]}] [expr {$gate + $l / 2.0}]
    paint_box pmos $strip_x [expr {$gate - $l / 2.0}] $strip_end [expr {$gate + $l / 2.0}]
    read_buffer_row pdiffc $strip_x $strip_end $source
    read_buffer_row pdiffc $strip_x $strip_end $drain
    set first [expr {$strip_x + $half + [rule diff_contact]}]
    set last [expr {$strip_end - $half - [rule diff_contact]}]

    # WELL AND TIE
    paint_box nwell [expr {$strip_x - $well}] 0 $width $well_top
    set tap 0.35
    paint_box nsubdiff [expr {$tap_x - $tap / 2.0}] [expr {$source - $tap / 2.0}] \
        [expr {$tap_x + $tap / 2.0}] [expr {$source + $tap / 2.0}]
    bitcell_contact nsubdiffcont $tap_x $source 1
    via1 $tap_x $source
    paint_box metal2 [expr {$tap_x - $pad}] [expr {$source - 0.25}] [expr {$tap_x + $pad}] [expr {$source + 0.25}]
    via2 $tap_x $source

    # RBL AND VDD
    # Each Metal2 line takes a branch over its contact row.
    paint_box metal1 [expr {$first - $end}] [expr {$drain - $side}] [expr {$first + $end}] [expr {$drain + $side}]
    via1 $first $drain
    paint_box metal2 [expr {$rbl_x - $line / 2.0}] 0 [expr {$rbl_x + $line / 2.0}] $height
    paint_box metal2 $rbl_x [expr {$drain - $line / 2.0}] [expr {$first + $end}] [expr {$drain + $line / 2.0}]
    paint_box metal1 [expr {$last - $end}] [expr {$source - $side}] [expr {$last + $end}] [expr {$source + $side}]
    via1 $last $source
    paint_box metal2 [expr {$vdd_x - $line / 2.0}] [expr {$source - $end}] [expr {$vdd_x + $line / 2.0}] $height
    paint_box metal2 [expr {$last - $end}] [expr {$source - $line / 2.0}] $vdd_x [expr {$source + $line / 2.0}]
    via2 $vdd_x $source
    paint_box metal3 0 [expr {$source - $line / 2.0}] $width [expr {$source + $line / 2.0}]

    # PCB
    # The gate contact lies right of the VDD line, and its Metal2 pad rises
    # to the PCB line over the drain row.
    set pcb $drain
    bitcell_gate_contact $gate_x $gate
    paint_box metal1 [expr {$gate_x - $end}] [expr {$gate - 0.155}] [expr {$gate_x + $end}] [expr {$gate + 0.155}]
    via1 $gate_x $gate
    paint_box metal2 [expr {$gate_x - $pad}] [expr {$gate - $end}] [expr {$gate_x + $pad}] [expr {$pcb + $end}]
    via2 $gate_x $pcb
    paint_box metal3 0 [expr {$pcb - $line / 2.0}] $width [expr {$pcb + $line / 2.0}]

    # PORTS
    set edge 0.3
    label_box RBL metal2 [expr {$rbl_x - $line / 2.0}] [expr {$height - $edge}] [expr {$rbl_x + $line / 2.0}] $height
    label_box VDD metal2 [expr {$vdd_x - $line / 2.0}] [expr {$height - $edge}] [expr {$vdd_x + $line / 2.0}] $height
    label_box PCB metal3 0 [expr {$pcb - $line / 2.0}] $edge [expr {$pcb + $line / 2.0}]
    return [list 0 0 $width $height]
}
