proc coitile::write_driver_defaults {} {
    set nand_n [sizing wd_nand_n]
    set nand_p [sizing wd_nand_p]
    set inv_n [sizing wd_inv_n]
    set inv_p [sizing wd_inv_p]
    foreach size [list $nand_p $inv_n $inv_p] {
        if {[dict get $size l] != [dict get $nand_n l]} {
            error "write_driver draws every gate as long as the NAND nmos"
        }
    }
    return [dict create \
        l          [dict get $nand_n l] \
        w_n        [dict get $nand_n w] \
        w_p        [dict get $nand_p w] \
        w_inv_n    [dict get $inv_n w] \
        w_inv_p    [dict get $inv_p w] \
        width      4.56 \
        clear      0.30 \
        well       0.31 \
        tie        0.30 \
        tie_h      0.60 \
        tie_well   0.24 \
        tie_edge   0.19 \
        diff_gap   0.21 \
        gate_cap   0.18 \
        bit_line   0.20 \
        rail       0.24 \
        word_line  0.20 \
        wbl_x      1.56 \
        vdd_x      2.85 \
        wblb_x     4.14 \
    ]
}

# Plan of the write driver, in um from the lower left corner. One pmos row
# above the bottom edge and one nmos row above it, with every gate a vertical
# poly line through both rows. From the left the gates are DB, WE and WE of
# the WBL NAND and the WBLB NAND, D of the WBLB NAND and D of the inverter.
# The pmos row shares its VDD contacts, and the nmos row is broken between
# the two WE gates, where WBL and WBLB leave. Gate contacts sit in the gap
# between the rows, the ties on the left edge.
proc coitile::write_driver_plan {{params {}}} {
    set p [dict merge [write_driver_defaults] $params]
    dict with p {}
    set cut [rule contact]
    set space [rule diff_contact]
    set to_gate 0.11  ;# Cnt.f
    set pitch [expr {$l + 2 * $to_gate + $cut}]
    set end [expr {$l / 2.0 + $to_gate + $cut + $space}]

    # COLUMNS
    set first [expr {$tie_well + $tie + $diff_gap + $end}]
    set x [dict create g1 $first]
    dict set x g2 [expr {$first + $pitch}]
    dict set x g3 [expr {[dict get $x g2] + 2 * $end + $diff_gap}]
    dict set x g4 [expr {[dict get $x g3] + $pitch}]
    dict set x g5 [expr {[dict get $x g4] + $pitch}]
    set half [expr {$pitch / 2.0}]
    foreach {contact gate sign} {c0 g1 -1 c1 g1 1 c2a g2 1 c2b g3 -1 c3 g3 1 c4 g4 1 c5 g5 1} {
        dict set x $contact [expr {[dict get $x $gate] + $sign * $half}]
    }
    dict set x c2 [expr {([dict get $x g2] + [dict get $x g3]) / 2.0}]
    dict set x left [expr {$first - $end}]
    dict set x right [expr {[dict get $x g5] + $end}]
    dict set x step [expr {[dict get $x g5] - $l / 2.0 - 0.07}]  ;# Gat.d
    dict set x tie [expr {($tie_edge + $tie_well + $tie) / 2.0}]
    dict set x ntap [expr {$tie_well + $tie / 2.0}]

    # ROWS
    set y [dict create p_low [expr {$clear + $well}]]
    dict set y p_high [expr {[dict get $y p_low] + $w_p}]
    dict set y gate [expr {[dict get $y p_high] + $well}]
    dict set y n_low [expr {[dict get $y gate] + $well}]
    dict set y n_high [expr {[dict get $y n_low] + $w_n}]
    set edge [expr {$cut / 2.0 + $space}]
    dict set y vdd_rail [expr {$clear + 0.15}]
    dict set y vdd [expr {[dict get $y p_low] + $edge}]
    dict set y p_db [expr {[dict get $y p_low] + $w_inv_p - $edge}]
    dict set y vss [expr {[dict get $y n_high] - $edge}]

    # Bit line pads and the DB track, between the supply contacts and the gate row
    dict set y p_line 1.00
    dict set y track 1.48
    dict set y n_line 2.57
    set height [expr {[dict get $y n_high] + $gate_cap + 0.09}]  ;# half of Gat.b above the caps
    return [dict merge $p [dict create x $x y $y height $height]]
}

proc coitile::write_driver_draw {{params {}}} {
    set plan [write_driver_plan $params]
    write_driver_rows $plan
    write_driver_gates $plan
    write_driver_supplies $plan
    write_driver_signals $plan
    write_driver_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# Contact cut only, its Metal1 drawn by the caller
proc coitile::write_driver_cut {type xc yc} {
    set half [expr {[rule contact] / 2.0}]
    paint_box $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# Pads of 0.30 by 0.32 um about a via, on Metal1 or Metal2
proc coitile::write_driver_pad {layer xc yc} {
    paint_box $layer [expr {$xc - 0.15}] [expr {$yc - 0.16}] [expr {$xc + 0.15}] [expr {$yc + 0.16}]
}

# Vertical Metal1 line as wide as a cut
proc coitile::write_driver_riser {xc y1 y2} {
    set half [expr {[rule contact] / 2.0}]
    paint_box metal1 [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
}

# DIFFUSION ROWS
# The inverter's devices are narrower than the NANDs'. Each one keeps to the
# outer edge of its row, so that the wide diffusion of the shared supply
# contact can stop short of the inverter gate by Gat.d.
proc coitile::write_driver_rows {plan} {
    dict with plan {}
    set left [dict get $x left]
    set right [dict get $x right]
    set step [dict get $x step]
    set p_low [dict get $y p_low]
    set p_high [dict get $y p_high]
    set n_low [dict get $y n_low]
    set n_high [dict get $y n_high]
    set band [expr {[dict get $x c4] - 0.15}]

    paint_box pdiff $left $p_low $step $p_high
    paint_box pdiff $band $p_low $right [expr {$p_low + $w_inv_p}]
    paint_box ndiff $left $n_low [expr {[dict get $x c2a] + 0.15}] $n_high
    paint_box ndiff [expr {[dict get $x c2b] - 0.15}] $n_low $step $n_high
    paint_box ndiff $band [expr {$n_high - $w_inv_n}] $right $n_high

    # Channels
    foreach gate {g1 g2 g3 g4} {
        set xc [dict get $x $gate]
        paint_box pmos [expr {$xc - $l / 2.0}] $p_low [expr {$xc + $l / 2.0}] $p_high
        paint_box nmos [expr {$xc - $l / 2.0}] $n_low [expr {$xc + $l / 2.0}] $n_high
    }
    set xc [dict get $x g5]
    paint_box pmos [expr {$xc - $l / 2.0}] $p_low [expr {$xc + $l / 2.0}] [expr {$p_low + $w_inv_p}]
    paint_box nmos [expr {$xc - $l / 2.0}] [expr {$n_high - $w_inv_n}] [expr {$xc + $l / 2.0}] $n_high

    # Contacts
    set vdd [dict get $y vdd]
    set vss [dict get $y vss]
    set contacts [list \
        c0 $vdd pdiffc  c1 [dict get $y p_line] pdiffc  c2 $vdd pdiffc \
        c3 [dict get $y p_line] pdiffc  c4 $vdd pdiffc  c5 [dict get $y p_db] pdiffc \
        c0 $vss ndiffc  c2a [dict get $y n_line] ndiffc  c2b [dict get $y n_line] ndiffc \
        c4 $vss ndiffc  c5 $vss ndiffc]
    foreach {column yc type} $contacts {
        write_driver_cut $type [dict get $x $column] $yc
    }

    # Ties
    # The substrate tie's implant keeps half of pSD.b from the left edge, so
    # that it stays apart from the mirrored neighbour's, and still meets pSD.k.
    paint_box nwell 0 $clear $width [dict get $y gate]
    set ntap [dict get $x ntap]
    paint_box nsubdiff [expr {$ntap - $tie / 2.0}] $p_low [expr {$ntap + $tie / 2.0}] [expr {$p_low + $tie_h}]
    write_driver_cut nsubdiffcont $ntap $vdd
    paint_box psubdiff $tie_edge [expr {$n_high - $tie_h}] [expr {$tie_well + $tie}] $n_high
    write_driver_cut psubdiffcont [dict get $x tie] $vss
}

# GATES
# Both WE gates and both D gates are joined by poly bars in the gap between
# the rows, each with one contact between its gates.
proc coitile::write_driver_gates {plan} {
    dict with plan {}
    set yc [dict get $y gate]
    set poly [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set low [expr {[dict get $y p_low] - $gate_cap}]
    set high [expr {[dict get $y n_high] + $gate_cap}]
    foreach gate {g1 g2 g3 g4 g5} {
        set xc [dict get $x $gate]
        paint_box poly [expr {$xc - $l / 2.0}] $low [expr {$xc + $l / 2.0}] $high
    }
    set g1 [dict get $x g1]
    paint_box poly [expr {$g1 - $poly}] [expr {$yc - $poly}] [expr {$g1 + $poly}] [expr {$yc + $poly}]
    foreach {from to} {g2 g3 g4 g5} {
        paint_box poly [expr {[dict get $x $from] - $l / 2.0}] [expr {$yc - $poly}] \
            [expr {[dict get $x $to] + $l / 2.0}] [expr {$yc + $poly}]
    }
    foreach column {g1 c2 c4} {
        write_driver_cut polycont [dict get $x $column] $yc
    }
}

# SUPPLIES
# VDD runs on a Metal1 rail along the bottom of the pmos row and VSS on one
# over the top of the nmos row. Each rail drops onto its Metal3 line, and
# VDD also onto the Metal2 line that leaves the bottom edge.
proc coitile::write_driver_supplies {plan} {
    dict with plan {}
    set cut [expr {[rule contact] / 2.0}]
    set cap [expr {$cut + [rule metal1_via]}]
    set inset 0.14
    set rail_top [expr {$clear + 0.30}]
    set vdd [dict get $y vdd]
    set vss [dict get $y vss]
    set n_high [dict get $y n_high]

    # VDD
    paint_box metal1 $inset $clear [expr {$width - $inset}] $rail_top
    foreach column {ntap c0 c2 c4} {
        write_driver_riser [dict get $x $column] $rail_top [expr {$vdd + $cap}]
    }
    set yc [dict get $y vdd_rail]
    via1 $vdd_x $yc
    via2 $vdd_x $yc
    set line [expr {$bit_line / 2.0}]
    paint_box metal2 [expr {$vdd_x - $line}] 0 [expr {$vdd_x + $line}] $rail_top
    paint_box metal2 [expr {$vdd_x - 0.15}] $clear [expr {$vdd_x + 0.15}] $rail_top
    paint_box metal3 0 [expr {$yc - $rail / 2.0}] $width [expr {$yc + $rail / 2.0}]

    # VSS
    paint_box metal1 $inset [expr {$n_high - 0.30}] [expr {[dict get $x c4] + $cap}] $n_high
    set xc [dict get $x c0]
    via1 $xc $vss
    via2 $xc $vss
    paint_box metal2 [expr {$xc - 0.15}] [expr {$vss - 0.25}] [expr {$xc + 0.15}] [expr {$vss + 0.25}]
    paint_box metal3 0 [expr {$vss - $rail / 2.0}] $width [expr {$vss + $rail / 2.0}]
}

# SIGNALS
# DB leaves the inverter on a vertical Metal1 line through both rows and
# crosses to its gate on a track in the upper part of the pmos row, above
# the pmos contacts. WBL and WBLB take their contacts in both rows onto
# Metal2, WE rises to its Metal3 line and D to the top edge.
proc coitile::write_driver_signals {plan} {
    dict with plan {}
    set cut [expr {[rule contact] / 2.0}]
    set cap [expr {$cut + [rule metal1_via]}]
    set line [expr {$bit_line / 2.0}]
    set gate [dict get $y gate]
    set p_line [dict get $y p_line]
    set n_line [dict get $y n_line]
    set track [dict get $y track]

    # DB
    set c5 [dict get $x c5]
    set g1 [dict get $x g1]
    write_driver_riser $c5 [expr {[dict get $y p_db] - $cap}] [expr {[dict get $y vss] + $cap}]
    paint_box metal1 [expr {$g1 - $cut}] [expr {$track - $cut}] [expr {$c5 + $cut}] [expr {$track + $cut}]
    write_driver_riser $g1 [expr {$track - $cut}] [expr {$gate + $cap}]

    # WBL
    set c1 [dict get $x c1]
    write_driver_pad metal1 $c1 $p_line
    write_driver_pad metal2 $c1 $p_line
    via1 $c1 $p_line
    paint_box metal1 [expr {$wbl_x - 0.15}] [expr {$n_line - 0.15}] [expr {[dict get $x c2a] + $cap}] [expr {$n_line + 0.15}]
    via1 $wbl_x $n_line
    paint_box metal2 [expr {$wbl_x - $line}] 0 [expr {$wbl_x + $line}] [expr {$n_line + 0.15}]

    # WBLB
    set c3 [dict get $x c3]
    set c2b [dict get $x c2b]
    foreach xc [list $c3 $c2b] yc [list $p_line $n_line] {
        write_driver_pad metal1 $xc $yc
        via1 $xc $yc
    }
    paint_box metal2 [expr {$wblb_x - $line}] 0 [expr {$wblb_x + $line}] [expr {$p_line + 0.16}]
    paint_box metal2 [expr {$c3 - 0.15}] [expr {$p_line - 0.16}] [expr {$wblb_x + $line}] [expr {$p_line + 0.16}]
    paint_box metal2 [expr {$c3 - $line}] $p_line [expr {$c3 + $line}] $n_line
    paint_box metal2 [expr {$c2b - 0.15}] [expr {$n_line - 0.16}] [expr {$c3 + $line}] [expr {$n_line + 0.16}]

    # WE
    set xc [dict get $x c2]
    write_driver_pad metal1 $xc $gate
    via1 $xc $gate
    via2 $xc $gate
    paint_box metal2 [expr {$xc - 0.15}] [expr {$gate - 0.25}] [expr {$xc + 0.15}] [expr {$gate + 0.25}]
    paint_box metal3 0 [expr {$gate - $word_line / 2.0}] $width [expr {$gate + $word_line / 2.0}]

    # D
    set xc [dict get $x c4]
    write_driver_pad metal1 $xc $gate
    via1 $xc $gate
    paint_box metal2 [expr {$xc - $line}] [expr {$gate - 0.16}] [expr {$xc + $line}] $height
}

# PORTS
proc coitile::write_driver_ports {plan} {
    dict with plan {}
    set edge 0.3
    set line [expr {$bit_line / 2.0}]
    foreach net {WBL WBLB VDD} xc [list $wbl_x $wblb_x $vdd_x] {
        label_box $net metal2 [expr {$xc - $line}] 0 [expr {$xc + $line}] $edge
    }
    set xc [dict get $x c4]
    label_box D metal2 [expr {$xc - $line}] [expr {$height - $edge}] [expr {$xc + $line}] $height
    set gate [dict get $y gate]
    label_box WE metal3 0 [expr {$gate - $word_line / 2.0}] $edge [expr {$gate + $word_line / 2.0}]
    set vss [dict get $y vss]
    label_box VSS metal3 0 [expr {$vss - $rail / 2.0}] $edge [expr {$vss + $rail / 2.0}]
}
