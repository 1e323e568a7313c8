proc coitile::wl_driver_defaults {} {
    set nand_n [sizing wl_nand_n]
    set nand_p [sizing wl_nand_p]
    set inv_n [sizing wl_inv_n]
    set inv_p [sizing wl_inv_p]
    if {[dict get $nand_n w] != [dict get $inv_n w] || [dict get $nand_p w] > [dict get $inv_p w]} {
        error "wl_driver needs one nmos width and an inverter pmos at least as wide as the NAND's"
    }
    return [dict create \
        w_n        [dict get $nand_n w] \
        w_nand_p   [dict get $nand_p w] \
        w_inv_p    [dict get $inv_p w] \
        l          [dict get $nand_n l] \
        step       0.38 \
        driver_gap 0.52 \
        first      1.10 \
        n_low      0.45 \
        gate_y     1.32 \
        p_low      1.67 \
        strap_y    1.95 \
        height     3.52 \
        width      12.60 \
        rail       0.46 \
        vss_x      0.40 \
        vdd_x      0.95 \
        supply     0.30 \
        line       0.20 \
        tracks     {WCLK 0.37 WWL0 0.88 RWL0 1.32 RWL1 2.20 WWL1 2.64 RCLK 3.15 SEL0 1.32 SEL1 2.20} \
        drivers    {WWL0 SEL0 WCLK RWL0 SEL0 RCLK WWL1 SEL1 WCLK RWL1 SEL1 RCLK} \
    ]
}

# Four drivers stand in one row, each a NAND2 and an inverter on shared
# diffusion. Columns of one driver, from the left: contact, SEL gate,
# contact, clock gate, supply contact, inverter gate, word line contact.
# SEL0 and SEL1 come in on the Metal3 tracks of RWL0 and RWL1, which take
# over the tracks right of the RWL drivers. Every gate contact sits on the
# RWL0 track, so that SEL0 drops straight onto its gates.
proc coitile::wl_driver_plan {{params {}}} {
    set p [dict merge [wl_driver_defaults] $params]
    dict with p {}
    set pitch [expr {6 * $step + $driver_gap}]
    set placed {}
    set index 0
    foreach {out sel clock} $drivers {
        set c0 [expr {$first + $index * $pitch}]
        set x {}
        foreach column {c0 g1 c1 g2 c2 g3 c3} {
            dict set x $column [snap $c0]
            set c0 [expr {$c0 + $step}]
        }
        lappend placed [dict create out $out sel $sel clock $clock x $x]
        incr index
    }
    set p_high [expr {$p_low + $w_inv_p}]
    return [dict merge $p [dict create placed $placed p_high $p_high \
        n_high [expr {$n_low + $w_n}] nand_low [expr {$p_high - $w_nand_p}]]]
}

proc coitile::wl_driver_draw {{params {}}} {
    set plan [wl_driver_plan $params]
    foreach driver [dict get $plan placed] {
        wl_driver_devices $plan $driver
        wl_driver_wiring $plan $driver
    }
    wl_driver_lines $plan
    wl_driver_supplies $plan
    wl_driver_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# DEVICES
proc coitile::wl_driver_devices {plan driver} {
    dict with plan {}
    set x [dict get $driver x]
    dict with x {}
    set edge [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set cap 0.18  ;# Gat.c

    paint_box ndiff [expr {$c0 - $edge}] $n_low [expr {$c3 + $edge}] $n_high
    paint_box pdiff [expr {$c0 - $edge}] $nand_low [expr {$c2 + $edge}] $p_high
    paint_box pdiff [expr {$c2 - $edge}] $p_low [expr {$c3 + $edge}] $p_high
    foreach column [list $g1 $g2 $g3] top [list $nand_low $nand_low $p_low] {
        logic_gate $column $l [expr {$n_low - $cap}] [expr {$p_high + $cap}] \
            [list nmos $n_low $n_high pmos $top $p_high]
        logic_poly_contact $column $gate_y
    }

    foreach column [list $c0 $c2 $c3] {
        logic_contacts ndiffc $column $n_low $n_high
    }
    foreach column [list $c0 $c1 $c2] {
        logic_contacts pdiffc $column $nand_low $p_high
    }
    logic_contacts pdiffc $c3 $p_low $p_high
}

# LOCAL WIRING
# The NAND output leaves the nmos on the left and the pmos in the middle,
# and joins the inverter gate along a Metal1 strap under the NAND pmos.
proc coitile::wl_driver_wiring {plan driver} {
    dict with plan {}
    set x [dict get $driver x]
    dict with x {}
    set thin [rule contact]
    set wide 0.22
    set end [expr {[rule contact] / 2.0 + [rule metal1_via]}]
    set n_mid [expr {($n_low + $n_high) / 2.0}]
    set nand_mid [expr {($nand_low + $p_high) / 2.0}]
    set strap_low [expr {$strap_y - $thin / 2.0}]
    set strap_high [expr {$strap_y + $thin / 2.0}]

    # NAND output
    vline metal1 $c0 [expr {$n_mid - $end}] $strap_high $thin
    hline metal1 $strap_y [expr {$c0 - $thin / 2.0}] [expr {$g3 + $thin / 2.0}] $thin
    vline metal1 $c1 $strap_low [expr {$nand_mid + $end}] $thin
    vline metal1 $g3 [expr {$gate_y - $end}] $strap_high $thin

    # Supplies
    vline metal1 $c2 0 [expr {$n_mid + $end}] $thin
    foreach column [list $c0 $c2] {
        vline metal1 $column [expr {$nand_mid - $end}] $height $thin
    }

    # Word line
    set track [dict get $tracks [dict get $driver out]]
    set top [expr {max($p_high - [rule diff_contact] + [rule metal1_via], $track + [rule via] / 2.0 + [rule metal1_via])}]
    vline metal1 $c3 [expr {$n_mid - $end}] $top $wide
    logic_stack $c3 $track
    hline metal3 $track [expr {$c3 - 0.15}] $width $line

    # Inputs
    foreach column [list $g1 $g2] {
        centred_box metal1 $column $gate_y $wide 0.42
        via1 $column $gate_y
    }
    set sel_track [dict get $tracks [dict get $driver sel]]
    if {$sel_track == $gate_y} {
        logic_stack $g1 $gate_y
    } else {
        vline metal2 $g1 [expr {$gate_y - 0.15}] [expr {$sel_track + 0.15}] $line
        via2 $g1 $sel_track
    }
}

# CLOCK AND SELECT LINES
# WCLK and RCLK run along y over the clock gate of the first driver of each,
# and reach the second one along their own Metal3 track.
proc coitile::wl_driver_lines {plan} {
    dict with plan {}
    set reach {}
    foreach driver $placed {
        set clock [dict get $driver clock]
        set gate [dict get $driver x g2]
        set track [dict get $tracks $clock]
        if {![dict exists $reach $clock]} {
            dict set reach $clock [list $gate $gate]
            vline metal2 $gate 0 $height $line
            via2 $gate $track
            continue
        }
        dict set reach $clock [list [lindex [dict get $reach $clock] 0] $gate]
        vline metal2 $gate [expr {min($gate_y, $track) - 0.15}] [expr {max($gate_y, $track) + 0.15}] $line
        via2 $gate $track
    }
    dict for {clock span} $reach {
        lassign $span from to
        hline metal3 [dict get $tracks $clock] [expr {$from - 0.15}] [expr {$to + 0.15}] $line
    }

    foreach sel {SEL0 SEL1} {
        set last 0
        foreach driver $placed {
            if {[dict get $driver sel] eq $sel} {set last [dict get $driver x g1]}
        }
        hline metal3 [dict get $tracks $sel] 0 [expr {$last + 0.15}] $line
    }
}

# SUPPLIES AND TIES
# The rails stop short of the right edge, which faces the array. The vias
# from the rails to the Metal2 lines keep 0.11 um inside the edges, so that
# they keep their spacing to the mirrored neighbour's.
proc coitile::wl_driver_supplies {plan} {
    dict with plan {}
    set half_rail [expr {$rail / 2.0}]
    set right [expr {$width - 0.3}]
    set end [expr {[rule contact] / 2.0 + [rule metal1_via]}]
    set tie 0.40
    set tie_h 0.52
    set inset [expr {[rule via] / 2.0 + 0.11}]

    hline metal1 0 0.15 $right $rail
    hline metal1 $height 0.15 $right $rail
    vline metal2 $vss_x 0 $height $supply
    vline metal2 $vdd_x 0 $height $supply
    centred_box metal1 $vss_x $inset $supply 0.32
    via1 $vss_x $inset
    centred_box metal1 $vdd_x [expr {$height - $inset}] $supply 0.32
    via1 $vdd_x [expr {$height - $inset}]

    # Substrate tie
    set tie_y 0.70
    centred_box psubdiff $vss_x $tie_y $tie $tie_h
    centred_box psubdiffcont $vss_x $tie_y [rule contact] [rule contact]
    vline metal1 $vss_x 0 [expr {$tie_y + $end}] [rule contact]

    # Well tie
    set well_x 0.46
    set well_y 2.96
    centred_box nsubdiff $well_x $well_y $tie $tie_h
    centred_box nsubdiffcont $well_x $well_y [rule contact] [rule contact]
    vline metal1 $well_x [expr {$well_y - $end}] $height [rule contact]
    set last [lindex $placed end]
    paint_box nwell 0 [expr {$p_low - 0.31}] [expr {[dict get $last x c3] + 0.15 + 0.31}] $height
}

# PORTS
proc coitile::wl_driver_ports {plan} {
    dict with plan {}
    set edge 0.3
    set half [expr {$line / 2.0}]
    foreach net {SEL0 SEL1} {
        set yc [dict get $tracks $net]
        label_box $net metal3 0 [expr {$yc - $half}] $edge [expr {$yc + $half}]
    }
    foreach net {WWL0 RWL0 WWL1 RWL1} {
        set yc [dict get $tracks $net]
        label_box $net metal3 [expr {$width - $edge}] [expr {$yc - $half}] $width [expr {$yc + $half}]
    }
    set mid [expr {$height / 2.0}]
    foreach driver [lrange $placed 0 1] {
        set xc [dict get $driver x g2]
        label_box [dict get $driver clock] metal2 [expr {$xc - $half}] [expr {$mid - 0.15}] [expr {$xc + $half}] [expr {$mid + 0.15}]
    }
    foreach net {VSS VDD} xc [list $vss_x $vdd_x] {
        label_box $net metal2 [expr {$xc - $supply / 2.0}] [expr {$mid - 0.15}] [expr {$xc + $supply / 2.0}] [expr {$mid + 0.15}]
    }
}
