# SLICE FLOOR PLAN
# Offsets of every leaf in the slice and the heights of the rails, all in um
# from the lower left corner, derived from the drawn leaves. Rows from the
# bottom: read switch, load mirror, input pair under three capacitor arrays,
# tail, sample switch.
proc coitile::slice_plan {} {
    set pitch 12.0
    set gate [cell_box tgate]
    set load [cell_box load_mirror]
    set pair [cell_box input_pair]
    set tail [cell_box tail_source]
    set cap [cell_box cap_array]
    set tap_gap [rule well_tap_hv]
    set well_gap [rule well_space]
    set plan [dict create pitch $pitch]

    # ROWS
    # The thick-oxide marker grows 0.27 um around hv diffusion. Slices keep it
    # 0.43 um inside their sides, so that neighbours stand the 0.86 um of
    # TGO.e apart, and inside the bottom edge.
    set margin 0.3
    set side 0.70
    dict set plan read [list [expr {$pitch - $side - [lindex $gate 2]}] [expr {$margin - [lindex $gate 1]}]]
    set read_top [expr {[lindex [dict get $plan read] 1] + [lindex $gate 3]}]
    set pair_x [expr {$pitch - 0.48 - [lindex $pair 2]}]
    set load_x [expr {$pair_x + [port_x input_pair DP] - [port_x load_mirror D1]}]
    set load_y [expr {$read_top + $tap_gap - [lindex $load 1]}]
    dict set plan load [list $load_x $load_y]
    set load_top [expr {$load_y + [lindex $load 3]}]
    set pair_y [expr {$load_top + $tap_gap - [lindex $pair 1]}]
    dict set plan pair [list $pair_x $pair_y]
    set pair_bottom [expr {$pair_y + [lindex $pair 1]}]
    set pair_top [expr {$pair_y + [lindex $pair 3]}]
    set tail_x [expr {$pitch - 0.29 - [lindex $tail 2]}]
    set tail_y [expr {$pair_top + $well_gap - [lindex $tail 1]}]
    dict set plan tail [list $tail_x $tail_y]
    set tail_top [expr {$tail_y + [lindex $tail 3]}]
    set held_x [expr {$pair_x + [port_x input_pair INP]}]
    set sample_x [expr {$side - [lindex $gate 0]}]
    set sample_y [expr {$tail_top + $tap_gap - [lindex $gate 1]}]
    dict set plan sample [list $sample_x $sample_y]
    dict set plan height [expr {$sample_y + [lindex $gate 3]}]

    # RAILS
    # VDD and VSS at the sample switch's taps, the clocks beside them, VBP
    # just inside the tail's top, OUT at B of the read switch, and a second
    # VDD rail at the read switch's tap.
    set read_y [lindex [dict get $plan read] 1]
    set vdd_y [expr {$sample_y + [port_y tgate VDD]}]
    set vss_y [expr {$sample_y + [port_y tgate VSS]}]
    dict set plan rails [dict create \
        VDD $vdd_y  VSS $vss_y  SMPB [expr {$vdd_y - 0.61}]  SMP [expr {$vss_y + 0.62}] \
        VBP [expr {$tail_top - 0.31}]  OUT [expr {$read_y + [port_y tgate B]}] \
        VDD_LOW [expr {$read_y + [port_y tgate VDD]}]]

    # CAPACITORS
    # Sampling array at the top of the pair, the two band-limiting arrays
    # below it, all over the pair and against the right edge, so that the
    # bottom plates can reach the VSS spine on the left away from the MIM.
    set cap_height [expr {[lindex $cap 3] - [lindex $cap 1]}]
    set hold_y [expr {$pair_top - 0.17 - $cap_height}]
    set cap_x [expr {$pitch - 0.24 - [lindex $cap 2]}]
    dict set plan hold [list $cap_x $hold_y]
    set band2_y [expr {$hold_y - 0.77 - $cap_height}]
    dict set plan band2 [list $cap_x $band2_y]
    dict set plan band1 [list $cap_x [expr {$band2_y - 0.37 - $cap_height}]]

    # NETS AND RAILS
    dict set plan held_x $held_x
    dict set plan pair_top $pair_top
    dict set plan pair_bottom $pair_bottom
    dict set plan load_top $load_top
    dict set plan load_bottom [expr {$load_y + [lindex $load 1]}]
    dict set plan tail_bottom [expr {$tail_y + [lindex $tail 1]}]
    dict set plan tail_top $tail_top
    dict set plan gap_y [expr {($load_top + $pair_bottom) / 2.0}]
    dict set plan well_gap_y [expr {($pair_top + [dict get $plan tail_bottom]) / 2.0}]
    return $plan
}

# Slice coordinates of a port of a placed leaf: centre x, centre y and box
proc coitile::slice_port {plan instance cell port} {
    lassign [dict get $plan $instance] dx dy
    lassign [port_box $cell $port] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}] \
        [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Heights of the slice rails on Metal4
proc coitile::slice_rails {} {
    return [dict get [slice_plan] rails]
}
