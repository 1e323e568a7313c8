proc coitile::bitcell_8t_defaults {} {
    set down [sizing bitcell_pull_down]
    set up [sizing bitcell_pull_up]
    set access [sizing bitcell_access]
    set read [sizing bitcell_read]
    foreach size [list $down $up $access $read] {
        if {[dict get $size w] != [dict get $down w]} {
            error "bitcell_8t draws every device as wide as the pull-down"
        }
    }
    return [dict create \
        w          [dict get $down w] \
        l          [dict get $down l] \
        l_up       [dict get $up l] \
        l_access   [dict get $access l] \
        l_read     [dict get $read l] \
        pitch      0.42 \
        stack_gap  0.45 \
        bit_gap    0.60 \
        edge_x     0.35 \
        rail       0.26 \
        tap        0.30 \
        word_line  0.30 \
        bit_line   0.30 \
        line_space 0.21 \
        well       0.31 \
    ]
}

# Plan of the 8T cell, in um from the lower left corner. Gates are vertical
# poly lines on an x grid, and the devices sit in two horizontal strips: the
# nmos strip (read stack, pull-down and access of side A, then access and
# pull-down of side B) and the pmos strip above it. VSS runs along the bottom
# edge and VDD along the top, each over its tap, and the cell is mirrored
# about both so that neighbours share them. WWL and RWL run across on Metal2,
# WBL, WBLB and RBL along on Metal3.
proc coitile::bitcell_8t_plan {{params {}}} {
    set p [dict merge [bitcell_8t_defaults] $params]
    dict with p {}
    set half_cut [expr {[rule contact] / 2.0}]
    set half_pad [expr {[rule via] / 2.0 + [rule metal1_via]}]
    set gate_space 0.14  ;# Cnt.e, contact on poly to Activ

    # COLUMNS
    set x [dict create rbl $edge_x]
    dict set x rwl [expr {$edge_x + $pitch}]
    dict set x qb_read [expr {[dict get $x rwl] + $stack_gap}]
    dict set x vss_a [expr {[dict get $x qb_read] + $pitch}]
    dict set x down_a [expr {[dict get $x vss_a] + $pitch}]
    dict set x q [expr {[dict get $x down_a] + $pitch}]
    dict set x access_a [expr {[dict get $x q] + $pitch}]
    dict set x wbl [expr {[dict get $x access_a] + $pitch}]
    dict set x wblb [expr {[dict get $x wbl] + $bit_gap}]
    dict set x access_b [expr {[dict get $x wblb] + $pitch}]
    dict set x qb [expr {[dict get $x access_b] + $pitch}]
    dict set x down_b [expr {[dict get $x qb] + $pitch}]
    dict set x vss_b [expr {[dict get $x down_b] + $pitch}]
    set width [dict get $x vss_b]

    # ROWS
    set tap_half [expr {$tap / 2.0}]
    set y [dict create vss 0.0]
    set pad_reach [expr {$half_cut + [rule metal1_via]}]
    dict set y qb_gate [expr {$rail / 2.0 + [rule contact_space] + $pad_reach}]
    set below_stack [expr {$half_cut + [rule contact_space] + $half_pad}]
    dict set y nmos [expr {[dict get $y qb_gate] + max($half_cut + $gate_space + $w / 2.0, $below_stack)}]
    set stack_pad [expr {[dict get $y nmos] + 0.19}]
    dict set y wwl [expr {$stack_pad + $line_space + $word_line / 2.0}]
    dict set y rwl [expr {[dict get $y wwl] + $word_line + $line_space}]
    dict set y pmos [dict get $y rwl]
    set pmos_top [expr {[dict get $y pmos] + $w / 2.0}]
    dict set y q_gate [expr {$pmos_top + $gate_space + $half_cut}]
    set height [expr {[dict get $y q_gate] + $pad_reach + [rule contact_space] + $rail / 2.0}]
    dict set y vdd $height
    dict set y well [expr {[dict get $y pmos] - $w / 2.0 - $well}]
    return [dict merge $p [dict create x $x y $y width $width height $height]]
}

proc coitile::bitcell_8t_draw {{params {}}} {
    set plan [bitcell_8t_plan $params]
    bitcell_taps $plan
    bitcell_strips $plan
    bitcell_gates $plan
    bitcell_latch $plan
    bitcell_lines $plan
    bitcell_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# TAPS AND RAILS
proc coitile::bitcell_taps {plan} {
    dict with plan {}
    set half [expr {$tap / 2.0}]
    set top [dict get $y vdd]
    set edge [rule diff_contact]
    set well_top [expr {$top + $half + $well}]
    set reach [expr {[rule contact] / 2.0 + $edge}]
    paint_box nwell -$well [dict get $y well] [expr {$width + $reach + $well}] $well_top
    foreach yc [list 0.0 $top] diff {psubdiff nsubdiff} cont {psubdiffcont nsubdiffcont} {
        paint_box $diff 0 [expr {$yc - $half}] $width [expr {$yc + $half}]
        paint_box $cont $edge [expr {$yc - $half + $edge}] [expr {$width - $edge}] [expr {$yc + $half - $edge}]
        paint_box metal1 0 [expr {$yc - $rail / 2.0}] [expr {$width + [rule contact] / 2.0}] [expr {$yc + $rail / 2.0}]
    }
}

# Diffusion contact with a Metal1 pad that overhangs it along x
proc coitile::bitcell_contact {type xc yc} {
    set half [expr {[rule contact] / 2.0}]
    set reach [expr {$half + [rule metal1_via]}]
    paint_box $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    paint_box metal1 [expr {$xc - $reach}] [expr {$yc - $half}] [expr {$xc + $reach}] [expr {$yc + $half}]
}

# Poly contact with a Metal1 pad that overhangs it along y
proc coitile::bitcell_gate_contact {xc yc} {
    set half [expr {[rule contact] / 2.0}]
    set poly [expr {$half + [rule diff_contact]}]
    set reach [expr {$half + [rule metal1_via]}]
    paint_box poly [expr {$xc - $poly}] [expr {$yc - $poly}] [expr {$xc + $poly}] [expr {$yc + $poly}]
    paint_box polycont [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    paint_box metal1 [expr {$xc - $half}] [expr {$yc - $reach}] [expr {$xc + $half}] [expr {$yc + $reach}]
}

# DIFFUSION STRIPS
proc coitile::bitcell_strips {plan} {
    dict with plan {}
    set reach [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set yn [dict get $y nmos]
    set yp [dict get $y pmos]
    set half [expr {$w / 2.0}]
    paint_box ndiff [expr {[dict get $x rbl] - $reach}] [expr {$yn - $half}] [expr {[dict get $x wbl] + $reach}] [expr {$yn + $half}]
    paint_box ndiff [expr {[dict get $x wblb] - $reach}] [expr {$yn - $half}] [expr {$width + $reach}] [expr {$yn + $half}]
    paint_box pdiff [expr {[dict get $x vss_a] - $reach}] [expr {$yp - $half}] [expr {[dict get $x q] + $reach}] [expr {$yp + $half}]
    paint_box pdiff [expr {[dict get $x qb] - $reach}] [expr {$yp - $half}] [expr {$width + $reach}] [expr {$yp + $half}]
    foreach column {rbl vss_a q wbl wblb qb vss_b} {
        bitcell_contact ndiffc [dict get $x $column] $yn
    }
    foreach column {vss_a q qb vss_b} {
        bitcell_contact pdiffc [dict get $x $column] $yp
    }
}

# GATES
# Poly lines run from below the nmos strip to above the pmos strip where a
# gate is shared. The two QB gates of side A and the read stack are joined by
# a poly bridge under the nmos strip, below the VSS contact between them.
proc coitile::bitcell_gates {plan} {
    dict with plan {}
    set cap 0.18  ;# Gat.c
    set yn [dict get $y nmos]
    set yp [dict get $y pmos]
    set half [expr {$w / 2.0}]
    set n_low [expr {$yn - $half - $cap}]
    set n_high [expr {$yn + $half + $cap}]
    set p_high [expr {$yp + $half + $cap}]
    set y_qb [dict get $y qb_gate]
    set y_q [dict get $y q_gate]
    set bridge [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set gates [list \
        rwl      $l_read   $n_low $n_high $yn \
        qb_read  $l_read   $y_qb  $n_high $yn \
        down_a   $l        $y_qb  $p_high {} \
        access_a $l_access $n_low $n_high $yn \
        access_b $l_access $n_low $n_high $yn \
        down_b   $l        $n_low $y_q    {}]
    foreach {column length low high -} $gates {
        set xc [dict get $x $column]
        set half_l [expr {$length / 2.0}]
        paint_box poly [expr {$xc - $half_l}] $low [expr {$xc + $half_l}] $high
    }
    paint_box poly [dict get $x qb_read] [expr {$y_qb - $bridge}] [dict get $x down_a] [expr {$y_qb + $bridge}]

    # Channels
    foreach {column length} [list rwl $l_read qb_read $l_read down_a $l access_a $l_access access_b $l_access down_b $l] {
        set xc [dict get $x $column]
        set half_l [expr {$length / 2.0}]
        paint_box nmos [expr {$xc - $half_l}] [expr {$yn - $half}] [expr {$xc + $half_l}] [expr {$yn + $half}]
    }
    foreach {column length} [list down_a $l_up down_b $l_up] {
        set xc [dict get $x $column]
        set half_l [expr {$length / 2.0}]
        paint_box pmos [expr {$xc - $half_l}] [expr {$yp - $half}] [expr {$xc + $half_l}] [expr {$yp + $half}]
    }
}

# LATCH WIRING
# Q rises from both strips and crosses above the pmos strip to the side B
# gate. QB falls from both strips and crosses under the nmos strip to the
# side A gate, which the bridge carries on to the read stack.
proc coitile::bitcell_latch {plan} {
    dict with plan {}
    set line [expr {[rule contact] / 2.0}]
    set yn [dict get $y nmos]
    set yp [dict get $y pmos]
    set y_qb [dict get $y qb_gate]
    set y_q [dict get $y q_gate]
    set xq [dict get $x q]
    set xqb [dict get $x qb]

    bitcell_gate_contact [dict get $x down_b] $y_q
    paint_box metal1 [expr {$xq - $line}] $yn [expr {$xq + $line}] [expr {$y_q + $line}]
    paint_box metal1 [expr {$xq - $line}] [expr {$y_q - $line}] [dict get $x down_b] [expr {$y_q + $line}]

    bitcell_gate_contact [dict get $x down_a] $y_qb
    paint_box metal1 [expr {$xqb - $line}] [expr {$y_qb - $line}] [expr {$xqb + $line}] $yp
    paint_box metal1 [dict get $x down_a] [expr {$y_qb - $line}] [expr {$xqb + $line}] [expr {$y_qb + $line}]

    # Supplies
    paint_box metal1 [expr {[dict get $x vss_a] - $line}] 0 [expr {[dict get $x vss_a] + $line}] $yn
    paint_box metal1 [expr {$width - $line}] 0 [expr {$width + $line}] $yn
    paint_box metal1 [expr {[dict get $x vss_a] - $line}] $yp [expr {[dict get $x vss_a] + $line}] $height
    paint_box metal1 [expr {$width - $line}] $yp [expr {$width + $line}] $height

    box values [expr {$xq - $line}]um [expr {$yn + 0.2}]um [expr {$xq + $line}]um [expr {$yn + 0.3}]um
    label Q c metal1
    box values [expr {$xqb - $line}]um [expr {$yn - 0.1}]um [expr {$xqb + $line}]um [expr {$yn}]um
    label QB c metal1
}

# WORD AND BIT LINES
# Word line gates take a poly contact above the nmos strip with a via onto
# their Metal2 line. Bit line contacts carry a via stack up to Metal3.
proc coitile::bitcell_lines {plan} {
    dict with plan {}
    set yn [dict get $y nmos]
    set half_via [expr {[rule via] / 2.0}]
    set half_pad [expr {$half_via + [rule metal1_via]}]
    foreach column {access_a access_b rwl} row {wwl wwl rwl} {
        set xc [dict get $x $column]
        set yc [dict get $y $row]
        set half_l [expr {$l_access / 2.0}]
        paint_box poly [expr {$xc - $half_l}] $yn [expr {$xc + $half_l}] $yc
        bitcell_gate_contact $xc $yc
        paint_box metal1 [expr {$xc - $half_pad}] [expr {$yc - $half_pad}] [expr {$xc + $half_pad}] [expr {$yc + $half_pad}]
        via1 $xc $yc
    }
    foreach row {wwl rwl} {
        set yc [dict get $y $row]
        paint_box metal2 0 [expr {$yc - $word_line / 2.0}] $width [expr {$yc + $word_line / 2.0}]
    }
    foreach column {rbl wbl wblb} {
        set xc [dict get $x $column]
        stack $xc $yn 1 3 $half_pad
        paint_box metal3 [expr {$xc - $bit_line / 2.0}] 0 [expr {$xc + $bit_line / 2.0}] $height
    }
}

# PORTS
proc coitile::bitcell_ports {plan} {
    dict with plan {}
    set edge 0.3
    foreach net {WWL RWL} {
        set yc [dict get $y [string tolower $net]]
        label_box $net metal2 0 [expr {$yc - $word_line / 2.0}] $edge [expr {$yc + $word_line / 2.0}]
    }
    foreach net {WBL WBLB RBL} {
        set xc [dict get $x [string tolower $net]]
        label_box $net metal3 [expr {$xc - $bit_line / 2.0}] 0 [expr {$xc + $bit_line / 2.0}] $edge
    }
    label_box VSS metal1 0 [expr {-$rail / 2.0}] $edge [expr {$rail / 2.0}]
    label_box VDD metal1 0 [expr {$height - $rail / 2.0}] $edge [expr {$height + $rail / 2.0}]
}
