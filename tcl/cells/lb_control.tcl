proc coitile::lb_control_defaults {} {
    foreach name {inv_n inv_p nand_n nand_p nor_n nor_p drive_n drive_p} {
        set $name [dict get [sizing ctl_$name] w]
    }
    set l [dict get [sizing ctl_nand_n] l]
    return [dict create \
        l          $l \
        step       0.38 \
        n_low      0.45 \
        gate_d     1.95 \
        strap_d    2.58 \
        p_high     4.70 \
        height     5.32 \
        width      12.60 \
        rail       0.46 \
        vss_x      0.40 \
        vdd_x      0.95 \
        supply     0.30 \
        line       0.20 \
        rise       0.76 \
        tracks     {VSS 0.30 RCLKB 0.78 RCLK 1.20 CLK 2.45 PCB 2.45 WE 2.86 WEB 3.68 VDD 5.09} \
        stages     [list \
            [dict create name wclk kind nand base 4.52 dir -1 inputs {CLK WE} out WCLK \
                n_first $nand_n p_first $nand_p n_inv $drive_n p_inv $drive_p] \
            [dict create name rclk kind nand base 7.32 dir -1 inputs {CLK WEB} out RCLK \
                n_first $nand_n p_first $nand_p n_inv $drive_n p_inv $drive_p] \
            [dict create name pcb kind nor base 7.84 dir 1 inputs {RCLK CLK} out PCB \
                n_first $nor_n p_first $nor_p n_inv $drive_n p_inv $drive_p] \
            [dict create name web kind inv base 10.64 dir 1 inputs {WE} out WEB \
                n_first $inv_n p_first $inv_p n_inv $inv_n p_inv $inv_p]] \
    ]
}

# The clock control is one row turned upside down against the word line
# drivers: VSS runs along the top edge, where the drivers' VSS rail meets it,
# and VDD along the bottom edge. Depths d are measured down from the top
# edge. Each gate is a NAND2 or NOR2 and an inverter on shared diffusion, in
# the column order of wl_driver. The WCLK and RCLK stages are turned about
# y, so that their outputs fall on the x of the drivers' clock lines.
proc coitile::lb_control_plan {{params {}}} {
    set p [dict merge [lb_control_defaults] $params]
    dict with p {}
    set placed {}
    foreach stage $stages {
        set x {}
        set count [expr {[dict get $stage kind] eq "inv" ? 3 : 7}]
        set columns [lrange {c0 g1 c1 g2 c2 g3 c3} 0 [expr {$count - 1}]]
        set k 0
        foreach column $columns {
            dict set x $column [snap [expr {[dict get $stage base] + [dict get $stage dir] * $k * $step}]]
            incr k
        }
        lappend placed [dict merge $stage [dict create x $x]]
    }
    return [dict merge $p [dict create placed $placed]]
}

proc coitile::lb_control_draw {{params {}}} {
    set plan [lb_control_plan $params]
    foreach stage [dict get $plan placed] {
        lb_control_stage $plan $stage
    }
    lb_control_routes $plan
    lb_control_supplies $plan
    lb_control_ports $plan
    dict with plan {}
    return [list 0 0 $width $height]
}

# Shapes by depth
proc coitile::lb_box {plan layer x1 d1 x2 d2} {
    set height [dict get $plan height]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$height - max($d1, $d2)}] [expr {max($x1, $x2)}] [expr {$height - min($d1, $d2)}]
}

proc coitile::lb_span {plan layer x1 x2 depths} {
    lb_box $plan $layer $x1 [lindex $depths 0] $x2 [lindex $depths 1]
}

proc coitile::lb_vline {plan layer xc d1 d2 width} {
    lb_box $plan $layer [expr {$xc - $width / 2.0}] $d1 [expr {$xc + $width / 2.0}] $d2
}

proc coitile::lb_hline {plan layer dc x1 x2 width} {
    lb_box $plan $layer $x1 [expr {$dc - $width / 2.0}] $x2 [expr {$dc + $width / 2.0}]
}

proc coitile::lb_centred {plan layer xc dc width height} {
    lb_box $plan $layer [expr {$xc - $width / 2.0}] [expr {$dc - $height / 2.0}] [expr {$xc + $width / 2.0}] [expr {$dc + $height / 2.0}]
}

# Contacts between the depths low and high; returns their depths
proc coitile::lb_contacts {plan type xc low high} {
    set height [dict get $plan height]
    set centres {}
    foreach yc [logic_contacts $type $xc [expr {$height - $high}] [expr {$height - $low}]] {
        lappend centres [snap [expr {$height - $yc}]]
    }
    return [lsort -real $centres]
}

proc coitile::lb_via {plan level xc dc} {
    via$level $xc [expr {[dict get $plan height] - $dc}]
}

# STAGES
proc coitile::lb_control_stage {plan stage} {
    dict with plan {}
    dict with stage {}
    dict with x {}
    set edge [expr {[rule contact] / 2.0 + [rule diff_contact]}]
    set cap 0.18  ;# Gat.c
    set thin [rule contact]
    set wide 0.22
    set end [expr {[rule contact] / 2.0 + [rule metal1_via]}]
    set first_n [list $n_low [expr {$n_low + $n_first}]]
    set inv_n [list $n_low [expr {$n_low + $n_inv}]]
    set first_p [list [expr {$p_high - $p_first}] $p_high]
    set inv_p [list [expr {$p_high - $p_inv}] $p_high]

    # Inverter alone
    if {$kind eq "inv"} {
        lb_span $plan ndiff [expr {$c0 - $dir * $edge}] [expr {$c1 + $dir * $edge}] $first_n
        lb_span $plan pdiff [expr {$c0 - $dir * $edge}] [expr {$c1 + $dir * $edge}] $first_p
        lb_vline $plan poly $g1 [expr {$n_low - $cap}] [expr {$p_high + $cap}] $l
        lb_vline $plan nmos $g1 {*}$first_n $l
        lb_vline $plan pmos $g1 {*}$first_p $l
        lb_poly_contact $plan $g1 $gate_d
        set low [lindex [lb_contacts $plan ndiffc $c0 {*}$first_n] end]
        lb_vline $plan metal1 $c0 0 [expr {$low + $end}] $thin
        set high [lindex [lb_contacts $plan pdiffc $c0 {*}$first_p] 0]
        lb_vline $plan metal1 $c0 [expr {$high - $end}] $height $thin
        set low [lindex [lb_contacts $plan ndiffc $c1 {*}$first_n] 0]
        set high [lindex [lb_contacts $plan pdiffc $c1 {*}$first_p] end]
        lb_vline $plan metal1 $c1 [expr {$low - $end}] [expr {$high + $end}] $thin
        lb_centred $plan metal1 $g1 $gate_d $wide 0.42
        lb_via $plan 1 $g1 $gate_d
        return
    }

    # Diffusion and gates
    lb_span $plan ndiff [expr {$c0 - $dir * $edge}] [expr {$c2 + $dir * $edge}] $first_n
    lb_span $plan ndiff [expr {$c2 - $dir * $edge}] [expr {$c3 + $dir * $edge}] $inv_n
    lb_span $plan pdiff [expr {$c0 - $dir * $edge}] [expr {$c2 + $dir * $edge}] $first_p
    lb_span $plan pdiff [expr {$c2 - $dir * $edge}] [expr {$c3 + $dir * $edge}] $inv_p
    foreach column [list $g1 $g2 $g3] n [list $first_n $first_n $inv_n] p [list $first_p $first_p $inv_p] {
        lb_vline $plan poly $column [expr {$n_low - $cap}] [expr {$p_high + $cap}] $l
        lb_vline $plan nmos $column {*}$n $l
        lb_vline $plan pmos $column {*}$p $l
        lb_poly_contact $plan $column $gate_d
    }

    # Contacts, by net
    set n_contacts [dict create c0 $first_n c1 $first_n c2 [list $n_low [expr {$n_low + max($n_first, $n_inv)}]] c3 $inv_n]
    set p_contacts [dict create c0 $first_p c1 $first_p c2 $first_p c3 $inv_p]
    if {$kind eq "nand"} {
        set n_out c0
        set p_out c1
        set n_supply {c2}
        set p_supply {c0 c2}
    } else {
        set n_out c1
        set p_out c0
        set n_supply {c0 c2}
        set p_supply {c2}
    }
    set strap_low [expr {$strap_d - $thin / 2.0}]
    set strap_high [expr {$strap_d + $thin / 2.0}]
    foreach column [concat $n_out $n_supply c3] {
        dict set n_depths $column [lb_contacts $plan ndiffc [set $column] {*}[dict get $n_contacts $column]]
    }
    foreach column [concat $p_out $p_supply c3] {
        dict set p_depths $column [lb_contacts $plan pdiffc [set $column] {*}[dict get $p_contacts $column]]
    }

    # First gate's output, joined to the inverter gate by a strap under the
    # first gate's pmos
    lb_vline $plan metal1 [set $n_out] [expr {[lindex [dict get $n_depths $n_out] 0] - $end}] $strap_low $thin
    lb_vline $plan metal1 [set $p_out] $strap_high [expr {[lindex [dict get $p_depths $p_out] end] + $end}] $thin
    lb_hline $plan metal1 $strap_d [expr {$c0 - $dir * $thin / 2.0}] [expr {$g3 + $dir * $thin / 2.0}] $thin
    lb_vline $plan metal1 $g3 [expr {$gate_d - $end}] $strap_high $thin

    # Supplies
    foreach column $n_supply {
        lb_vline $plan metal1 [set $column] 0 [expr {[lindex [dict get $n_depths $column] end] + $end}] $thin
    }
    foreach column $p_supply {
        lb_vline $plan metal1 [set $column] [expr {[lindex [dict get $p_depths $column] 0] - $end}] $height $thin
    }

    # Output and inputs
    lb_vline $plan metal1 $c3 [expr {[lindex [dict get $n_depths c3] 0] - $end}] [expr {[lindex [dict get $p_depths c3] end] + $end}] $wide
    foreach column [list $g1 $g2] {
        lb_centred $plan metal1 $column $gate_d $wide 0.42
        lb_via $plan 1 $column $gate_d
    }
}

proc coitile::lb_poly_contact {plan xc dc} {
    logic_poly_contact $xc [expr {[dict get $plan height] - $dc}]
}

# ROUTES
# Inputs come down to the gate row on Metal2 from their Metal3 tracks. WCLK
# and RCLK rise on Metal2 from their inverters to the top edge; RCLK,
# RCLKB and PCB also leave along Metal3 to the right edge.
proc coitile::lb_control_routes {plan} {
    dict with plan {}
    set reach [dict create CLK {0} WE {0}]
    foreach stage $placed {
        set x [dict get $stage x]
        set gates [expr {[dict get $stage kind] eq "inv" ? {g1} : {g1 g2}}]
        foreach net [dict get $stage inputs] column $gates {
            set xc [dict get $x $column]
            set track [dict get $tracks $net]
            lb_vline $plan metal2 $xc [expr {min($gate_d, $track) - 0.15}] [expr {max($gate_d, $track) + 0.15}] $line
            lb_via $plan 2 $xc $track
            dict lappend reach $net $xc
        }
    }

    set wclk [lb_control_stage_x $plan wclk c3]
    lb_via $plan 1 $wclk $rise
    lb_vline $plan metal2 $wclk 0 [expr {$rise + 0.15}] $line

    set rclk [lb_control_stage_x $plan rclk c3]
    set track [dict get $tracks RCLK]
    logic_stack $rclk [expr {$height - $track}]
    lb_vline $plan metal2 $rclk 0 [expr {$track + 0.15}] $line
    dict lappend reach RCLK $rclk $width

    set rclkb [lb_control_stage_x $plan rclk c0]
    set track [dict get $tracks RCLKB]
    lb_centred $plan metal1 $rclkb $track 0.22 0.32
    logic_stack $rclkb [expr {$height - $track}]
    dict lappend reach RCLKB $rclkb $width

    set pcb [lb_control_stage_x $plan pcb c3]
    logic_stack $pcb [expr {$height - [dict get $tracks PCB]}]
    dict lappend reach PCB $pcb $width

    set web [lb_control_stage_x $plan web c1]
    set track [dict get $tracks WEB]
    lb_centred $plan metal1 $web $track 0.22 0.32
    logic_stack $web [expr {$height - $track}]
    dict lappend reach WEB $web

    dict for {net points} $reach {
        set from [expr {max(0, [tcl::mathfunc::min {*}$points] - 0.15)}]
        set to [expr {min($width, [tcl::mathfunc::max {*}$points] + 0.15)}]
        lb_hline $plan metal3 [dict get $tracks $net] $from $to $line
    }
}

proc coitile::lb_control_stage_x {plan name column} {
    foreach stage [dict get $plan placed] {
        if {[dict get $stage name] eq $name} {return [dict get $stage x $column]}
    }
    error "lb_control has no stage $name"
}

# SUPPLIES AND TIES
# The top rail is half a rail, the drivers' VSS rail gives the other half.
# The vias keep 0.2 um inside the top edge, clear of the drivers' own.
proc coitile::lb_control_supplies {plan} {
    dict with plan {}
    set right [expr {$width - 0.3}]
    set end [expr {[rule contact] / 2.0 + [rule metal1_via]}]
    set half_rail [expr {$rail / 2.0}]
    set tie 0.40
    set tie_h 0.52

    lb_box $plan metal1 0.15 0 $right $half_rail
    lb_box $plan metal1 0.15 [expr {$height - $rail}] $right $height
    lb_vline $plan metal2 $vss_x 0 $height $supply
    lb_vline $plan metal2 $vdd_x 0 $height $supply
    set vss_d [dict get $tracks VSS]
    set vdd_d [dict get $tracks VDD]
    foreach xc [list $vss_x $vdd_x] dc [list $vss_d $vdd_d] net {VSS VDD} {
        lb_centred $plan metal1 $xc $dc $supply 0.32
        lb_via $plan 1 $xc $dc
        lb_via $plan 2 $xc $dc
        lb_hline $plan metal3 $dc [expr {$xc - $supply / 2.0}] $width $supply
    }

    # Substrate tie
    set tie_d 0.75
    lb_centred $plan psubdiff $vss_x $tie_d $tie $tie_h
    lb_centred $plan psubdiffcont $vss_x $tie_d [rule contact] [rule contact]
    lb_vline $plan metal1 $vss_x 0 [expr {$tie_d + $end}] [rule contact]

    # Well tie
    set well_x 0.46
    set well_d 4.40
    lb_centred $plan nsubdiff $well_x $well_d $tie $tie_h
    lb_centred $plan nsubdiffcont $well_x $well_d [rule contact] [rule contact]
    lb_vline $plan metal1 $well_x [expr {$well_d - $end}] $height [rule contact]
    set edge 0
    foreach stage $placed {
        foreach column [dict values [dict get $stage x]] {
            set edge [expr {max($edge, $column)}]
        }
    }
    set p_low [expr {$p_high - [dict get [lindex $placed 0] p_inv]}]
    lb_box $plan nwell 0 [expr {$p_low - 0.31}] [expr {$edge + 0.15 + 0.31}] $height
}

# PORTS
proc coitile::lb_control_ports {plan} {
    dict with plan {}
    set edge 0.3
    set half [expr {$line / 2.0}]
    foreach net {CLK WE} {
        set dc [dict get $tracks $net]
        label_box $net metal3 0 [expr {$height - $dc - $half}] $edge [expr {$height - $dc + $half}]
    }
    foreach net {RCLK RCLKB PCB} {
        set yc [expr {$height - [dict get $tracks $net]}]
        label_box $net metal3 [expr {$width - $edge}] [expr {$yc - $half}] $width [expr {$yc + $half}]
    }
    foreach net {VSS VDD} {
        set yc [expr {$height - [dict get $tracks $net]}]
        label_box $net metal3 [expr {$width - $edge}] [expr {$yc - $supply / 2.0}] $width [expr {$yc + $supply / 2.0}]
    }
    set xc [lb_control_stage_x $plan wclk c3]
    label_box WCLK metal2 [expr {$xc - $half}] [expr {$height - 0.45}] [expr {$xc + $half}] [expr {$height - 0.15}]
}
