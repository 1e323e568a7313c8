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
        row        0.44 \
        pair_gap   0.84 \
        well_gap   0.92 \
        gate_gap   0.37 \
        stack_gap  0.46 \
        read_x     0.72 \
        tie_w      0.40 \
        tie_h      0.52 \
        tie_y      0.58 \
        tap        0.36 \
        end_gap    0.42 \
        bit_line   0.20 \
        word_line  0.20 \
        rail       0.24 \
        well       0.31 \
    ]
}

# Plan of the 8T cell, in um from the lower left corner. The diffusion
# strips run along the bit lines: from the left the read stack, side A
# (pull-down and access), the two pull-ups about the column of the latch's
# gate contacts, and side B, which is side A turned by 180 degrees. Gates are
# horizontal poly lines on the first and third of four rows, and the
# contacts on the bottom and top edges are shared with the mirrored
# neighbours. The substrate tie sits on the left edge and the n-well tie on
# the bottom edge below pull-up B. The Q gate ends inside the right edge, so
# that it keeps Gat.b from the mirrored neighbour's. Bit lines and VDD run
# along on Metal2, WWL and RWL across on Metal3 between the VSS rails.
proc coitile::bitcell_8t_plan {{params {}}} {
    set p [dict merge [bitcell_8t_defaults] $params]
    dict with p {}
    set half [expr {$w / 2.0}]

    # COLUMNS
    set x [dict create tie 0.0 rbl $read_x]
    dict set x rwl [expr {[dict get $x rbl] - $stack_gap}]
    dict set x wbl [expr {[dict get $x rbl] + $pair_gap}]
    dict set x vss [expr {[dict get $x wbl] + $stack_gap}]
    dict set x up_a [expr {[dict get $x wbl] + $well_gap}]
    dict set x vdd [expr {[dict get $x up_a] + $gate_gap}]
    dict set x up_b [expr {[dict get $x vdd] + $gate_gap}]
    dict set x wblb [expr {[dict get $x up_b] + $well_gap}]
    dict set x wwl_b [expr {[dict get $x wblb] - $stack_gap}]
    dict set x wwl_a [dict get $x vss]
    set width [expr {[dict get $x wblb] + $end_gap}]

    # ROWS
    set y [dict create vss 0.0 qb_gate $row q [expr {2 * $row}] q_gate [expr {3 * $row}]]
    dict set y wwl [expr {2 * $row}]
    dict set y rwl [expr {3 * $row}]
    set height [expr {4 * $row}]
    dict set y top $height
    return [dict merge $p [dict create x $x y $y width $width height $height]]
}

proc coitile::bitcell_8t_draw {{params {}}} {
    set plan [bitcell_8t_plan $params]
    bitcell_strips $plan
    bitcell_gates $plan
    bitcell_latch $plan
    bitcell_supplies $plan
    bitcell_lines $plan
    bitcell_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# CONTACTS
# Diffusion or tap contact, with a Metal1 pad along x, or a square one that
# carries a via
proc coitile::bitcell_contact {type xc yc {square 0}} {
    set half [expr {[rule contact] / 2.0}]
    paint_box $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    set rise [expr {$square ? [bitcell_pad] + 0.01 : $half}]
    set reach [expr {$square ? [bitcell_pad] : $half + [rule metal1_via]}]
    paint_box metal1 [expr {$xc - $reach}] [expr {$yc - $rise}] [expr {$xc + $reach}] [expr {$yc + $rise}]
}

# Square pads of 0.30 by 0.32 um meet the Metal1 area of M1.d (0.09 um2)
proc coitile::bitcell_pad {} {
    return [expr {[rule via] / 2.0 + 0.05}]
}

proc coitile::bitcell_gate_contact {xc yc {square 0}} {
    set half [expr {[rule contact] / 2.0}]
    set poly [expr {$half + [rule diff_contact]}]
    paint_box poly [expr {$xc - $poly}] [expr {$yc - $poly}] [expr {$xc + $poly}] [expr {$yc + $poly}]
    bitcell_contact polycont $xc $yc $square
}

# Via stack from Metal1 to the given metal, with pads of Metal2 and above
# that run along y to meet the minimum area
proc coitile::bitcell_stack {xc yc to} {
    set pad [bitcell_pad]
    set long 0.25
    via1 $xc $yc
    for {set level 2} {$level < $to} {incr level} {
        paint_box metal$level [expr {$xc - $pad}] [expr {$yc - $long}] [expr {$xc + $pad}] [expr {$yc + $long}]
        via$level $xc $yc
    }
}

proc coitile::via3 {xc yc} {
    set half [expr {[rule via] / 2.0}]
    paint_box via3 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# DIFFUSION STRIPS
proc coitile::bitcell_strips {plan} {
    dict with plan {}
    set half [expr {$w / 2.0}]
    set q [dict get $y q]
    set strips [list \
        rbl  ndiff [expr {-$half}] [expr {$height + $half}] \
        wbl  ndiff [expr {-$half}] [expr {$height + $half}] \
        up_a pdiff [expr {-$half}] [expr {$q + $half}] \
        up_b pdiff [expr {$q - $half}] [expr {$height + $half}] \
        wblb ndiff [expr {-$half}] [expr {$height + $half}]]
    foreach {column type low high} $strips {
        set xc [dict get $x $column]
        paint_box $type [expr {$xc - $half}] $low [expr {$xc + $half}] $high
    }
    set contacts [list \
        rbl 0 ndiffc 0  rbl $height ndiffc 1 \
        wbl 0 ndiffc 0  wbl $q ndiffc 0  wbl $height ndiffc 1 \
        up_a 0 pdiffc 0  up_a $q pdiffc 0 \
        up_b $q pdiffc 0  up_b $height pdiffc 0 \
        wblb 0 ndiffc 1  wblb $q ndiffc 0  wblb $height ndiffc 0]
    foreach {column yc type square} $contacts {
        bitcell_contact $type [dict get $x $column] $yc $square
    }

    # Ties
    # The substrate tie keeps pSD.j (0.30 um to an nmos gate) from the read
    # stack and is large enough for pSD.k once the implant has grown on it.
    set tie [dict get $x tie]
    paint_box psubdiff [expr {$tie - $tie_w / 2.0}] [expr {$tie_y - $tie_h / 2.0}] \
        [expr {$tie + $tie_w / 2.0}] [expr {$tie_y + $tie_h / 2.0}]
    bitcell_contact psubdiffcont $tie $tie_y
    paint_box metal1 [expr {$tie - [rule contact] / 2.0}] 0 [expr {$tie + [rule contact] / 2.0}] $tie_y
    set up_b [dict get $x up_b]
    paint_box nsubdiff [expr {$up_b - $tap / 2.0}] [expr {-$tap / 2.0}] [expr {$up_b + $tap / 2.0}] [expr {$tap / 2.0}]
    bitcell_contact nsubdiffcont $up_b 0
    paint_box nwell [expr {[dict get $x wbl] + $half + $well}] [expr {-$half - $well}] \
        [expr {[dict get $x wblb] - $half - $well}] [expr {$height + $half + $well}]
}

# GATES
# QB runs from the read stack through side A and its pull-up to a contact
# between the pull-ups, Q from side B through its pull-up to the contact
# above it. Each word line gate ends in a contact of its own.
proc coitile::bitcell_gates {plan} {
    dict with plan {}
    set half [expr {$w / 2.0}]
    set cap 0.18  ;# Gat.c
    set poly [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set low [dict get $y qb_gate]
    set high [dict get $y q_gate]
    set lines [list \
        $low  $l      [expr {[dict get $x rbl] - $half - $cap}] [expr {[dict get $x vdd] + $poly}] \
        $low  $l_access [expr {[dict get $x wwl_b] - $poly}] [expr {[dict get $x wblb] + $half + $cap}] \
        $high $l_read [expr {[dict get $x rwl] - $poly}] [expr {[dict get $x rbl] + $half + $cap}] \
        $high $l_access [expr {[dict get $x wbl] - $half - $cap}] [expr {[dict get $x wwl_a] + $poly}] \
        $high $l      [expr {[dict get $x vdd] - $poly}] [expr {[dict get $x wblb] + $half + $cap}]]
    foreach {yc length x1 x2} $lines {
        paint_box poly $x1 [expr {$yc - $length / 2.0}] $x2 [expr {$yc + $length / 2.0}]
    }

    # Channels
    set devices [list \
        rbl $low nmos $l_read  wbl $low nmos $l  up_a $low pmos $l_up  wblb $low nmos $l_access \
        rbl $high nmos $l_read  wbl $high nmos $l_access  up_b $high pmos $l_up  wblb $high nmos $l]
    foreach {column yc type length} $devices {
        set xc [dict get $x $column]
        paint_box $type [expr {$xc - $half}] [expr {$yc - $length / 2.0}] [expr {$xc + $half}] [expr {$yc + $length / 2.0}]
    }
}

# LATCH WIRING
# Q leaves side A and its pull-up along the middle row, then rises to the Q
# gate contact. QB leaves side B and its pull-up, then falls to the QB gate
# contact, so that the two never cross.
proc coitile::bitcell_latch {plan} {
    dict with plan {}
    set line [expr {[rule contact] / 2.0}]
    set q [dict get $y q]
    set low [dict get $y qb_gate]
    set high [dict get $y q_gate]
    set xa [dict get $x up_a]
    set xb [dict get $x up_b]
    set xm [dict get $x vdd]

    bitcell_gate_contact $xm $low
    bitcell_gate_contact $xm $high
    paint_box metal1 [dict get $x wbl] [expr {$q - $line}] [expr {$xa + $line}] [expr {$q + $line}]
    paint_box metal1 [expr {$xa - $line}] $q [expr {$xa + $line}] [expr {$high + $line}]
    paint_box metal1 [expr {$xa - $line}] [expr {$high - $line}] $xm [expr {$high + $line}]
    paint_box metal1 [expr {$xb - $line}] [expr {$q - $line}] [dict get $x wblb] [expr {$q + $line}]
    paint_box metal1 [expr {$xb - $line}] $low [expr {$xb + $line}] $q
    paint_box metal1 $xm [expr {$low - $line}] [expr {$xb + $line}] [expr {$low + $line}]

    box values [expr {$xa - $line}]um [expr {$q + 0.1}]um [expr {$xa + $line}]um [expr {$q + 0.2}]um
    label Q c metal1
    box values [expr {$xb - $line}]um [expr {$q - 0.2}]um [expr {$xb + $line}]um [expr {$q - 0.1}]um
    label QB c metal1
}

# SUPPLIES
# VSS is taken from both edges onto the Metal3 rails, and a Metal4 strap
# joins the two rails inside the cell. VDD is taken from both pull-ups and
# the n-well tie onto its Metal2 line.
proc coitile::bitcell_supplies {plan} {
    dict with plan {}
    set half_rail [expr {[rule contact] / 2.0 + 0.05}]
    set pad [bitcell_pad]
    set xs [dict get $x vss]
    set xt [expr {[dict get $x wblb] - $stack_gap}]
    set xm [dict get $x vdd]
    set cut [expr {[rule contact] / 2.0 + [rule metal1_via]}]

    paint_box metal1 [expr {[dict get $x tie] - $cut}] [expr {-$half_rail}] [expr {$xs + $pad}] $half_rail
    paint_box metal1 [expr {[dict get $x wblb] - $stack_gap - $pad}] [expr {$height - $half_rail}] \
        [expr {[dict get $x wblb] + $cut}] [expr {$height + $half_rail}]
    foreach xc [list $xs $xt] yc [list 0 $height] {
        paint_box metal1 [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
        bitcell_stack $xc $yc 3
    }
    foreach yc [list 0 $height] {
        paint_box metal3 0 [expr {$yc - $rail / 2.0}] $width [expr {$yc + $rail / 2.0}]
        via3 $xs $yc
    }
    paint_box metal4 [expr {$xs - $bit_line / 2.0}] -$pad [expr {$xs + $bit_line / 2.0}] [expr {$height + $pad}]

    # The VDD bars give the contacts their end enclosure across the bar, so
    # they stop level with the pull-up contacts on the side toward VSS.
    set side [expr {[rule contact] / 2.0}]
    paint_box metal1 [expr {[dict get $x up_a] - $side}] [expr {-$half_rail}] [expr {[dict get $x up_b] + $cut}] $half_rail
    paint_box metal1 [expr {$xm - $pad}] [expr {$height - $half_rail}] [expr {[dict get $x up_b] + $side}] [expr {$height + $half_rail}]
    foreach yc [list 0 $height] {
        paint_box metal1 [expr {$xm - $pad}] [expr {$yc - $pad}] [expr {$xm + $pad}] [expr {$yc + $pad}]
        via1 $xm $yc
    }
    paint_box metal2 [expr {$xm - $bit_line / 2.0}] -$pad [expr {$xm + $bit_line / 2.0}] [expr {$height + $pad}]
}

# WORD AND BIT LINES
# WWL gates take their contacts in the gaps beside the well, RWL its contact
# left of the stack. WWL of side A falls and that of side B rises on Metal2
# to the Metal3 word line on the middle row.
proc coitile::bitcell_lines {plan} {
    dict with plan {}
    set pad [bitcell_pad]
    set wwl [dict get $y wwl]
    foreach column {wwl_a wwl_b rwl} row {q_gate qb_gate rwl} {
        set xc [dict get $x $column]
        set yc [dict get $y $row]
        bitcell_gate_contact $xc $yc 1
        via1 $xc $yc
        if {$column eq "rwl"} {
            bitcell_stack $xc $yc 3
        } else {
            paint_box metal2 [expr {$xc - $pad}] [expr {min($yc, $wwl) - $pad}] [expr {$xc + $pad}] [expr {max($yc, $wwl) + $pad}]
            via2 $xc $wwl
        }
    }
    foreach row {wwl rwl} {
        set yc [dict get $y $row]
        paint_box metal3 0 [expr {$yc - $word_line / 2.0}] $width [expr {$yc + $word_line / 2.0}]
    }
    foreach column {rbl wbl wblb} yc [list $height $height 0] {
        set xc [dict get $x $column]
        via1 $xc $yc
        paint_box metal2 [expr {$xc - $bit_line / 2.0}] -$pad [expr {$xc + $bit_line / 2.0}] [expr {$height + $pad}]
    }
}

# PORTS
proc coitile::bitcell_ports {plan} {
    dict with plan {}
    set edge 0.3
    foreach net {WWL RWL} {
        set yc [dict get $y [string tolower $net]]
        label_box $net metal3 0 [expr {$yc - $word_line / 2.0}] $edge [expr {$yc + $word_line / 2.0}]
    }
    foreach net {WBL WBLB RBL VDD} {
        set xc [dict get $x [string tolower $net]]
        label_box $net metal2 [expr {$xc - $bit_line / 2.0}] [expr {$height / 2.0 - 0.15}] [expr {$xc + $bit_line / 2.0}] [expr {$height / 2.0 + 0.15}]
    }
    label_box VSS metal3 0 [expr {-$rail / 2.0}] $edge [expr {$rail / 2.0}]
}
