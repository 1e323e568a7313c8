# SLICE FLOOR PLAN
# Offsets and orientations of every leaf in the slice and the heights of the
# rails, all in um from the lower left corner, derived from the drawn leaves.
# Rows from the bottom: the two switches one over the other beside the tail,
# the load mirror, and the input pair under the three capacitor arrays.
proc coitile::slice_plan {} {
    set pitch 12.0
    set gate [cell_box tgate]
    set load [cell_box load_mirror]
    set pair [cell_box input_pair]
    set tail [cell_box tail_source]
    set cap [cell_box cap_array]
    set tap_gap [rule well_tap_hv]
    set plan [dict create pitch $pitch]

    # SWITCHES
    # Both switches are turned so that their n-wells face the tail and their
    # substrate taps the left side. The thick-oxide marker grows 0.27 um around
    # the taps and keeps 0.43 um inside the side, half of TGO.e. The read
    # switch has B at the bottom for OUT, the sample switch is flipped so that
    # B, the held node, faces the load and the pair.
    set margin 0.3
    set side 0.70
    set switch_gap 0.3
    set read_box [oriented_box 90 $gate]
    set sample_box [oriented_box 90v $gate]
    set switch_x [expr {$side - [lindex $read_box 0]}]
    set read_y [expr {$margin - [lindex $read_box 1]}]
    set read_top [expr {$read_y + [lindex $read_box 3]}]
    set sample_y [expr {$read_top + $switch_gap - [lindex $sample_box 1]}]
    set switch_top [expr {$sample_y + [lindex $sample_box 3]}]
    dict set plan read [list $switch_x $read_y 90]
    dict set plan sample [list $switch_x $sample_y 90v]

    # TAIL
    # The tail is turned so that it fits the pitch beside the switches, and
    # keeps 0.22 um to the right side. At the drawn size its n-well then
    # merges with the switches' on VDD, and its N+ ring stands one diffusion
    # space (0.21 um) beside their N+ taps. It sits at the bottom, where its
    # thick-oxide marker lines up with the read switch's and leaves no notch.
    set tail_box [oriented_box 90 $tail]
    set tail_x [expr {$pitch - 0.22 - [lindex $tail_box 2]}]
    set tail_y [expr {$margin - [lindex $tail_box 1]}]
    dict set plan tail [list $tail_x $tail_y 90]

    # LOAD AND PAIR
    # The pair's well keeps 0.14 um to the right side, and the load stands
    # with D1 under DP and its ring at the left margin. The load's ring stands
    # 1.41 um above the switches rather than the 0.62 um of NW.f1, so that its
    # thick-oxide marker keeps TGO.e to the switches' taps. At any smaller gap
    # the markers that GDS output joins across the two leaves leave notches
    # under TGO.e.
    set oxide_gap 1.41
    set pair_x [expr {$pitch - 0.14 - [lindex $pair 2]}]
    set load_x [expr {$pair_x + [port_x input_pair DP] - [port_x load_mirror D1]}]
    set load_y [expr {$switch_top + $oxide_gap - [lindex $load 1]}]
    dict set plan load [list $load_x $load_y 0]
    set load_top [expr {$load_y + [lindex $load 3]}]
    set pair_y [expr {$load_top + $tap_gap - [lindex $pair 1]}]
    dict set plan pair [list $pair_x $pair_y 0]
    set pair_top [expr {$pair_y + [lindex $pair 3]}]
    dict set plan pair_top $pair_top

    # RAILS
    # OUT at B of the read switch and VDD on the bottom of the tail's ring.
    # VBP comes down from the tail's gate to sit between VDD and a second VDD
    # rail, and both clocks meet the sample switch's gate lines over its A
    # side, below its held terminals. The clock rails pass over no held-node
    # metal and stand away from VBP, because their edges would otherwise kick
    # the held node and the tail's bias. VDD_LOW is the same rail as VDD.
    set vdd_y [expr {$tail_y + [lindex $tail_box 1] + $tap_gap + 0.15}]
    set sample_bottom [expr {$read_top + $switch_gap}]
    dict set plan rails [dict create \
        OUT [expr {$margin + 0.15}]  VDD $vdd_y  VBP [expr {$vdd_y + 0.75}] \
        SMPB [expr {$sample_bottom + 0.17}]  SMP [expr {$sample_bottom + 0.97}] \
        VSS [expr {$load_y + [lindex $load 1] + 0.15}]  VDD_LOW $vdd_y]
    dict set plan shield_y [expr {$vdd_y + 1.55}]
    dict set plan vbp_y $tail_y

    # CAPACITORS
    # The sampling array sits lowest, over the load, with the held node's
    # landing below it. The two band-limiting arrays stand over the pair, and
    # the buffer output lands above them on the pair's INN line. The held
    # node lands clear of the VSS rail on Metal4.
    set cap_height [expr {[lindex $cap 3] - [lindex $cap 1]}]
    set cap_x [expr {$pitch - 0.24 - [lindex $cap 2]}]
    set held_land [expr {$load_y + [lindex $load 1] + 0.85}]
    set hold_y [expr {$held_land + 1.6}]
    dict set plan hold [list $cap_x $hold_y 0]
    set band2_y [expr {$hold_y + $cap_height + 0.77}]
    dict set plan band2 [list $cap_x $band2_y 0]
    set band1_y [expr {$band2_y + $cap_height + 0.37}]
    dict set plan band1 [list $cap_x $band1_y 0]
    dict set plan held_land $held_land

    # HEIGHT
    # The output landing keeps 1.6 um above the top array, as the held node's
    # does below the lowest, and 1.35 um below the top edge. A short pair
    # leaves the arrays to set the height.
    set band1_top [expr {$band1_y + [lindex $cap 3]}]
    set out_land [expr {max($pair_top - 1.35, $band1_top + 1.6)}]
    dict set plan out_land $out_land
    dict set plan height [expr {$out_land + 1.35}]

    # NETS
    dict set plan switch_top $switch_top
    dict set plan read_top $read_top
    dict set plan load_top $load_top
    dict set plan load_bottom [expr {$load_y + [lindex $load 1]}]
    dict set plan pair_bottom [expr {$pair_y + [lindex $pair 1]}]
    dict set plan gap_y [expr {($load_top + $pair_y + [lindex $pair 1]) / 2.0}]
    dict set plan link_y [expr {($switch_top + $load_y + [lindex $load 1]) / 2.0 + 0.07}]
    return $plan
}

# Slice coordinates of a port of a placed leaf: centre x, centre y and box
proc coitile::slice_port {plan instance cell port} {
    lassign [dict get $plan $instance] dx dy orient
    lassign [oriented_box $orient [port_box $cell $port]] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}] \
        [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Heights of the slice rails on Metal4
proc coitile::slice_rails {} {
    return [dict get [slice_plan] rails]
}
