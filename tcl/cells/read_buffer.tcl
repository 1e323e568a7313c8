proc coitile::read_buffer_defaults {} {
    set narrow [sizing rb_pass_n]
    foreach entry {rb_pass_p rb_keep_n rb_keep_p rb_sense_n} {
        if {[dict get [sizing $entry] w] != [dict get $narrow w]} {
            error "read_buffer draws $entry as wide as the pass gates"
        }
    }
    return [dict create \
        l          [dict get $narrow l] \
        narrow     [dict get $narrow w] \
        sense_p    [dict get [sizing rb_sense_p] w] \
        out_n      [dict get [sizing rb_out_n] w] \
        out_p      [dict get [sizing rb_out_p] w] \
        width      4.56 \
        step       0.255 \
        well       0.31 \
        reach      0.23 \
        strip_gap  0.62 \
        strip_x    1.54 \
        gate_x     0.72 \
        tie_x      0.39 \
        link_x     1.85 \
        right_gate 2.80 \
        drop       0.02 \
        far_gate   3.31 \
        vdd_x      3.75 \
        q_x        0.96 \
        line       0.20 \
        rail       0.24 \
    ]
}

# Plan of the read buffer, in um from the lower left corner. The nmos and
# pmos strips run along y, with the gates across them on eleven rows at
# 0.255 um: from the bottom Q, the output gate (X), VSS and VDD, the keeper
# gate (Q), XF, the feedback gate, X, the pass gate, SO, the sense gate (RBL)
# and VSS and VDD. The strips are narrow, and widen only around the output
# gate and the sense gate. The clock lines run on Metal3 over the two clock
# gate rows, so that each gate contact drops onto its line or reaches it
# with one Metal2 jog.
proc coitile::read_buffer_plan {{params {}}} {
    set p [dict merge [read_buffer_defaults] $params]
    dict with p {}
    set y {}
    set row [expr {$well + $narrow / 2.0}]
    foreach name {q out supply keep xf feedback x pass so sense top} {
        dict set y $name $row
        set row [expr {$row + $step}]
    }
    set strip_top [expr {[dict get $y top] + $narrow / 2.0}]
    set height [expr {$strip_top + $well}]

    set x [dict create gate $gate_x n_right $strip_x]
    dict set x n_left [expr {$strip_x - $narrow}]
    dict set x n_wide [expr {$strip_x - $out_n}]
    dict set x n [expr {$strip_x - $narrow / 2.0}]
    dict set x p_left [expr {$strip_x + $strip_gap}]
    dict set x p [expr {[dict get $x p_left] + $narrow / 2.0}]
    dict set x p_right [expr {[dict get $x p_left] + $narrow}]
    dict set x p_sense [expr {[dict get $x p_left] + $sense_p}]
    dict set x p_out [expr {[dict get $x p_left] + $out_p}]
    return [dict merge $p [dict create x $x y $y height $height strip_top $strip_top]]
}

proc coitile::read_buffer_draw {{params {}}} {
    set plan [read_buffer_plan $params]
    read_buffer_strips $plan
    read_buffer_gates $plan
    read_buffer_links $plan
    read_buffer_supplies $plan
    read_buffer_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# Gate contact with a via to Metal2, its Metal1 pad run on to the right
# for the minimum area
proc coitile::read_buffer_gate_via {xc yc} {
    bitcell_gate_contact $xc $yc
    set half [expr {[rule via] / 2.0}]
    set cap [expr {$half + [rule metal1_via]}]
    set side [expr {$half + 0.01}]
    paint_box metal1 [expr {$xc - $cap}] [expr {$yc - $side}] [expr {$xc + $cap + 0.16}] [expr {$yc + $side}]
    via1 $xc $yc
}

# Contacts across a wide strip at the contact pitch, joined on Metal1
proc coitile::read_buffer_row {type x1 x2 yc} {
    set pitch [expr {[rule contact] + [rule contact_space]}]
    set edge [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set xc [expr {$x1 + $edge}]
    set last $xc
    while {$xc <= $x2 - $edge + 1e-6} {
        bitcell_contact $type $xc $yc
        set last $xc
        set xc [expr {$xc + $pitch}]
    }
    set half [expr {[rule contact] / 2.0}]
    paint_box metal1 [expr {$x1 + $edge - $half - [rule metal1_via]}] [expr {$yc - $half}] \
        [expr {$last + $half + [rule metal1_via]}] [expr {$yc + $half}]
}

# DIFFUSION STRIPS
# The output devices and the sense pmos widen their strips up to Act.c past
# their gates, which is beyond the contacts of the next row. Those contacts
# sit on the narrow part.
proc coitile::read_buffer_strips {plan} {
    dict with plan {}
    set bottom $well
    set wide_top [expr {[dict get $y out] + $l / 2.0 + $reach}]
    set wide_bottom [expr {[dict get $y sense] - $l / 2.0 - $reach}]
    paint_box ndiff [dict get $x n_left] $bottom [dict get $x n_right] $strip_top
    paint_box ndiff [dict get $x n_wide] $bottom [dict get $x n_right] $wide_top
    paint_box pdiff [dict get $x p_left] $bottom [dict get $x p_right] $strip_top
    paint_box pdiff [dict get $x p_left] $bottom [dict get $x p_out] $wide_top
    paint_box pdiff [dict get $x p_left] $wide_bottom [dict get $x p_sense] $strip_top

    foreach row {supply xf x so top} {
        bitcell_contact ndiffc [dict get $x n] [dict get $y $row]
    }
    foreach row {supply xf x so} {
        bitcell_contact pdiffc [dict get $x p] [dict get $y $row]
    }
    bitcell_contact ndiffc [expr {([dict get $x n_wide] + [dict get $x n_right]) / 2.0}] [dict get $y q]
    read_buffer_row pdiffc [dict get $x p_left] [dict get $x p_out] [dict get $y q]
    read_buffer_row pdiffc [dict get $x p_left] [dict get $x p_sense] [dict get $y top]

    # Wells and ties
    # The substrate tie sits in the lower left corner, away from the output
    # nmos by pSD.j, and the n-well runs to the right edge to take its tie.
    set tie_w 0.40
    set tie_h 0.52
    set tie_y [dict get $y q]
    paint_box psubdiff [expr {$tie_x - $tie_w / 2.0}] [expr {$tie_y - $tie_h / 2.0}] \
        [expr {$tie_x + $tie_w / 2.0}] [expr {$tie_y + $tie_h / 2.0}]
    bitcell_contact psubdiffcont $tie_x $tie_y
    set tap 0.35
    set tap_y [dict get $y pass]
    paint_box nsubdiff [expr {$vdd_x - $tap / 2.0}] [expr {$tap_y - $tap / 2.0}] \
        [expr {$vdd_x + $tap / 2.0}] [expr {$tap_y + $tap / 2.0}]
    bitcell_contact nsubdiffcont $vdd_x $tap_y 1
    via1 $vdd_x $tap_y
    paint_box nwell [expr {[dict get $x p_left] - $well}] 0 $width $height
}

# GATES
# Gates shared by both strips run across the gap. The clock gates are split
# in the gap, the nmos halves contacted on the left and the pmos halves on
# the right, and the output gate takes its contact in the gap.
proc coitile::read_buffer_gates {plan} {
    dict with plan {}
    set cap 0.18  ;# Gat.c
    set pad [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set start [expr {$gate_x - $pad}]
    set n_end [expr {[dict get $x n_right] + $cap}]
    set p_start [expr {[dict get $x p_left] - $cap}]
    set lines [list \
        sense    $start [expr {[dict get $x p_sense] + $cap}] \
        pass     $start $n_end \
        pass     $p_start [expr {$right_gate + $pad}] \
        feedback $start $n_end \
        feedback $p_start [expr {$far_gate + $pad}] \
        keep     $start [expr {[dict get $x p_right] + $cap}] \
        out      [expr {[dict get $x n_wide] - $cap}] [expr {[dict get $x p_out] + $cap}]]
    foreach {row x1 x2} $lines {
        set yc [dict get $y $row]
        paint_box poly $x1 [expr {$yc - $l / 2.0}] $x2 [expr {$yc + $l / 2.0}]
    }

    # Channels
    set wide [dict create out [list [dict get $x n_wide] [dict get $x p_out]] \
        sense [list [dict get $x n_left] [dict get $x p_sense]]]
    foreach row {sense pass feedback keep out} {
        set yc [dict get $y $row]
        set n_from [dict get $x n_left]
        set p_to [dict get $x p_right]
        if {[dict exists $wide $row]} {
            lassign [dict get $wide $row] n_from p_to
        }
        paint_box nmos $n_from [expr {$yc - $l / 2.0}] [dict get $x n_right] [expr {$yc + $l / 2.0}]
        paint_box pmos [dict get $x p_left] [expr {$yc - $l / 2.0}] $p_to [expr {$yc + $l / 2.0}]
    }

    foreach row {sense pass feedback keep} {
        read_buffer_gate_via $gate_x [dict get $y $row]
    }
    # The pmos pass gate contact sits a little low, to keep Cnt.e from the
    # widened sense pmos.
    read_buffer_gate_via $right_gate [expr {[dict get $y pass] - $drop}]
    read_buffer_gate_via $far_gate [dict get $y feedback]
    bitcell_gate_contact $link_x [dict get $y out]
}

# SIGNALS
# SO, X and XF cross the gap on Metal1. X falls on Metal2 in the gap to the
# output gate, and Q leaves both strips on Metal2, which also carries it to
# the keeper gate and down to the bottom edge.
proc coitile::read_buffer_links {plan} {
    dict with plan {}
    set half [expr {[rule contact] / 2.0}]
    set cap [expr {$half + [rule metal1_via]}]
    set via_half [expr {[rule via] / 2.0}]
    set side [expr {$via_half + 0.01}]
    set end [expr {$via_half + 0.05}]
    set xn [dict get $x n]
    set xp [dict get $x p]
    foreach row {so x xf} {
        set yc [dict get $y $row]
        paint_box metal1 [expr {$xn - $cap}] [expr {$yc - $half}] [expr {$xp + $cap}] [expr {$yc + $half}]
    }

    # X
    set x_row [dict get $y x]
    set supply [dict get $y supply]
    set out [dict get $y out]
    paint_box metal1 [expr {$link_x - $end}] [expr {$x_row - $side}] [expr {$link_x + $end}] [expr {$x_row + $side}]
    via1 $link_x $x_row
    paint_box metal2 [expr {$link_x - $line / 2.0}] [expr {$supply - $end}] [expr {$link_x + $line / 2.0}] [expr {$x_row + $end}]
    via1 $link_x $supply
    paint_box metal1 [expr {$link_x - $side}] [expr {$out - $half - [rule metal1_via]}] [expr {$link_x + $side}] [expr {$supply + $end}]

    # Q
    set q_row [dict get $y q]
    set keep [dict get $y keep]
    set xq [expr {([dict get $x n_wide] + [dict get $x n_right]) / 2.0}]
    set xq_p [expr {$xp + [rule contact] + [rule contact_space]}]
    set pad [bitcell_pad]
    paint_box metal1 [expr {$xq - $pad}] [expr {$q_row - $pad}] [expr {$xq + $pad}] [expr {$q_row + $pad}]
    paint_box metal1 [expr {$xq_p - $end}] [expr {$q_row - $side}] [expr {$xq_p + $end}] [expr {$q_row + $side}]
    via1 $xq $q_row
    via1 $xq_p $q_row
    paint_box metal2 [expr {$q_x - $line / 2.0}] [expr {$q_row - $line / 2.0}] [expr {$xq_p + $end}] [expr {$q_row + $line / 2.0}]
    paint_box metal2 [expr {$q_x - $line / 2.0}] 0 [expr {$q_x + $line / 2.0}] [expr {$keep + $line / 2.0}]
    paint_box metal2 [expr {$gate_x - $end}] [expr {$keep - $line / 2.0}] [expr {$q_x + $line / 2.0}] [expr {$keep + $line / 2.0}]

    # Clocks
    # RCLK runs over the pass gate row and RCLKB over the feedback gate row.
    # The nmos halves drop onto their lines, the pmos halves cross over on
    # Metal2 beside the pmos strip.
    set pass [dict get $y pass]
    set feedback [dict get $y feedback]
    foreach yc [list $pass $feedback] {
        # Pads of 0.30 by 0.48 um meet M2.d
        paint_box metal2 [expr {$gate_x - 0.15}] [expr {$yc - 0.15}] [expr {$gate_x + 0.33}] [expr {$yc + 0.15}]
        via2 $gate_x $yc
    }
    foreach xc [list $right_gate $far_gate] to [list $feedback $pass] {
        paint_box metal2 [expr {$xc - $line / 2.0}] [expr {$feedback - $end}] [expr {$xc + $line / 2.0}] [expr {$pass + $end}]
        via2 $xc $to
    }
    foreach row {pass feedback} {
        set yc [dict get $y $row]
        paint_box metal3 0 [expr {$yc - $line / 2.0}] $width [expr {$yc + $line / 2.0}]
    }

    # RBL
    set sense [dict get $y sense]
    paint_box metal2 [expr {$gate_x - $line / 2.0}] [expr {$sense - $end}] [expr {$gate_x + $line / 2.0}] $height
}

# SUPPLIES
# VSS joins the two nmos sources on Metal2 over the nmos strip and meets
# its Metal3 line at the lower source, where the substrate tie also comes
# up. VDD joins the pmos sources and the n-well tie on Metal2 right of the
# pmos strip, and meets its line at the upper source.
proc coitile::read_buffer_supplies {plan} {
    dict with plan {}
    set half [expr {[rule contact] / 2.0}]
    set via_half [expr {[rule via] / 2.0}]
    set side [expr {$via_half + 0.01}]
    set end [expr {$via_half + 0.05}]
    set pad [bitcell_pad]
    set xn [dict get $x n]
    set xp [dict get $x p]
    set supply [dict get $y supply]
    set top [dict get $y top]

    foreach yc [list $supply $top] {
        paint_box metal1 [expr {$xn - $pad}] [expr {$yc - $pad}] [expr {$xn + $pad}] [expr {$yc + $pad}]
        via1 $xn $yc
        paint_box metal1 [expr {$xp - $half - [rule metal1_via]}] [expr {$yc - $half}] [expr {$vdd_x + $end}] [expr {$yc + $half}]
        paint_box metal1 [expr {$vdd_x - $end}] [expr {$yc - $side}] [expr {$vdd_x + $end}] [expr {$yc + $side}]
        via1 $vdd_x $yc
    }
    paint_box metal2 [expr {$xn - $line / 2.0}] [expr {$supply - $end}] [expr {$xn + $line / 2.0}] [expr {$top + $end}]
    paint_box metal2 [expr {$vdd_x - $line / 2.0}] [expr {$supply - $end}] [expr {$vdd_x + $line / 2.0}] [expr {$top + $end}]
    via2 $xn $supply
    via2 $vdd_x $top

    # Substrate tie
    # Its Metal2 pad hangs below the VSS line, clear of the keeper gate's
    # Metal2 above, and is 0.72 um long for M2.d.
    set tie_y [dict get $y q]
    set rise 0.26
    paint_box metal1 [expr {$rise - $side}] [expr {$tie_y - $half}] [expr {$rise + $side}] [expr {$supply + $end}]
    via1 $rise $supply
    paint_box metal2 [expr {$rise - $line / 2.0}] [expr {$supply + $end - 0.72}] [expr {$rise + $line / 2.0}] [expr {$supply + $end}]
    via2 $rise $supply

    paint_box metal3 0 [expr {$supply - $rail / 2.0}] $width [expr {$supply + $rail / 2.0}]
    paint_box metal3 0 [expr {$top - $line / 2.0}] $width [expr {$top + $line / 2.0}]
}

# PORTS
proc coitile::read_buffer_ports {plan} {
    dict with plan {}
    set edge 0.3
    label_box RBL metal2 [expr {$gate_x - $line / 2.0}] [expr {$height - $edge}] [expr {$gate_x + $line / 2.0}] $height
    label_box Q metal2 [expr {$q_x - $line / 2.0}] 0 [expr {$q_x + $line / 2.0}] $edge
    foreach net {RCLK RCLKB VDD} row {pass feedback top} {
        set yc [dict get $y $row]
        label_box $net metal3 0 [expr {$yc - $line / 2.0}] $edge [expr {$yc + $line / 2.0}]
    }
    set yc [dict get $y supply]
    label_box VSS metal3 0 [expr {$yc - $rail / 2.0}] $edge [expr {$yc + $rail / 2.0}]
}
