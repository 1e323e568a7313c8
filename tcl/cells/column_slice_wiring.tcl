proc coitile::column_slice_wiring_uses {} {
    return {tgate tail_source input_pair load_mirror cap_array}
}

proc coitile::column_slice_wiring_defaults {} {
    return [dict create col_x 0.25 out_x 3.9 vdd_x 9.5 vss_x 2.0 vbp_x 10.4 \
        shield_x1 0.64 shield_x2 1.5 guard_x1 10.95 guard_x2 11.85]
}

# Every wire of the slice between its leaves, drawn at the offsets of the floor
# plan. Rails run on Metal4 across the pitch. COL comes down the left side on
# Metal3 under a VSS spine on Metal4, which also takes the capacitors' bottom
# plates.
proc coitile::column_slice_wiring_draw {{params {}}} {
    set p [dict merge [column_slice_wiring_defaults] $params]
    dict with p {}
    set plan [slice_plan]
    set pitch [dict get $plan pitch]
    set top [dict get $plan height]

    # LEAF PORTS
    foreach {name instance cell port} {
        sample_ck sample tgate CK  sample_ckb sample tgate CKB
        read_a read tgate A  read_ck read tgate CK  read_ckb read tgate CKB  read_vss read tgate VSS
        tail_cs tail tail_source CS  tail_vbp tail tail_source VBP
        pair_inp pair input_pair INP  pair_inn pair input_pair INN  pair_cs pair input_pair CS
        pair_dp pair input_pair DP  pair_dn pair input_pair DN  load_d2 load load_mirror D2
    } {
        set at($name) [slice_port $plan $instance $cell $port]
    }
    dict with plan rails {}
    set switch_top [dict get $plan switch_top]
    set read_top [dict get $plan read_top]
    set load_bottom [dict get $plan load_bottom]
    set load_top [dict get $plan load_top]
    set pair_bottom [dict get $plan pair_bottom]
    set gap_y [dict get $plan gap_y]
    set link_y [dict get $plan link_y]
    # A and B of both switches lie on one column of Metal1 bars
    set bar_x [lindex $at(read_a) 0]

    # RAILS AND SPINE
    set shield_y [dict get $plan shield_y]
    foreach y [list $OUT $VDD $VBP $shield_y $SMPB $SMP $VSS] {
        paint_box metal4 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    }
    paint_box metal4 [expr {$col_x - 0.15}] $VSS $shield_x2 $top
    paint_box metal4 $guard_x1 $VSS [expr {$guard_x2 - 0.1}] $top

    # SUPPLIES
    # The switches' substrate taps meet each other and the load's ring at the
    # left side. Their N+ taps meet the tail's ring on Metal1.
    set tap_x1 [lindex $at(read_vss) 2]
    set tap_x2 [lindex $at(read_vss) 4]
    tap_strip p $tap_x1 [expr {$read_top - 0.1}] $tap_x2 [expr {$read_top + 0.4}]
    paint_box metal1 $tap_x1 [expr {$switch_top - 0.1}] $tap_x2 [expr {$load_bottom + 0.1}]
    stack $vss_x $VSS 1 4
    lassign [dict get $plan tail] tail_x tail_y
    lassign [oriented_box 90 [cell_box tail_source]] tail_x1 -> tail_x2
    set ring_x [expr {$tail_x + $tail_x1 + [rule well_tie_hv]}]
    set ntap_x [lindex [slice_port $plan read tgate VDD] 4]
    foreach y [list [expr {$read_top - 2.0}] [expr {$read_top + 1.5}]] {
        paint_box metal1 [expr {$ntap_x - 0.1}] [expr {$y - 0.15}] [expr {$ring_x + 0.1}] [expr {$y + 0.15}]
    }
    stack $vdd_x $VDD 1 4
    set ring_right [expr {$tail_x + $tail_x2 - [rule well_tie_hv] - 0.15}]
    stack $ring_right $shield_y 1 4

    # SWITCH WELLS
    # The n-wells of the two switches are closed across the gap between them.
    lassign [oriented_box 90 [layer_box tgate nwell]] well_x1 -> well_x2
    set origin_x [lindex [dict get $plan read] 0]
    paint_box nwell [expr {$origin_x + $well_x1}] $read_top [expr {$origin_x + $well_x2}] [expr {$read_top + 0.3}]

    # CLOCKS AND BIAS
    stack [lindex $at(sample_ck) 0] $SMP 2 4
    stack [lindex $at(sample_ckb) 0] $SMPB 2 4
    set vbp_y [dict get $plan vbp_y]
    stack [expr {[lindex $at(tail_vbp) 4] - 0.19}] $vbp_y 2 3
    wire metal3 [expr {[lindex $at(tail_vbp) 4] - 0.19}] $vbp_y $vbp_x $vbp_y
    wire metal3 $vbp_x $vbp_y $vbp_x $VBP
    stack $vbp_x $VBP 3 4
    set rd_x [lindex $at(read_ck) 0]
    paint_box metal2 [expr {$rd_x - 0.15}] 0 [expr {$rd_x + 0.15}] [expr {$read_top - 1.0}]
    set rdb_x [lindex $at(read_ckb) 0]
    paint_box metal2 [expr {$rdb_x - 0.15}] 0 [expr {$rdb_x + 0.15}] [lindex $at(read_ckb) 3]
    stack $rdb_x 0.3 2 3
    paint_box metal3 [expr {$rdb_x - 0.15}] 0 [expr {$rdb_x + 0.15}] 0.3

    # READ SWITCH
    stack $bar_x $OUT 1 4

    # COLUMN BUS
    set col_y [expr {$read_top + 0.67}]
    stack $bar_x $col_y 1 3
    paint_box metal3 [expr {$col_x - 0.15}] [expr {$col_y - 0.15}] [expr {$col_x + 0.15}] $top
    wire metal3 $col_x $col_y $bar_x $col_y

    # COLUMN BUS SHIELDS
    # VSS on Metal3 beside COL and along the right side keeps this column's
    # COL and the next column's off the pair's gate lines over the pair.
    set shield_bottom [expr {$VSS + 0.5}]
    paint_box metal3 $shield_x1 $shield_bottom $shield_x2 $top
    paint_box metal3 $guard_x1 [dict get $plan pair_bottom] $guard_x2 $top
    foreach y [list [expr {$shield_bottom + 0.5}] [expr {($shield_bottom + $top) / 2.0}] [expr {$top - 0.5}]] {
        via3 [expr {($shield_x1 + $shield_x2) / 2.0}] $y
    }
    foreach y [list [expr {[dict get $plan pair_bottom] + 0.5}] [expr {$top - 0.5}]] {
        via3 [expr {($guard_x1 + $guard_x2) / 2.0 - 0.05}] $y
    }

    # HELD NODE
    # B of the sample switch rises to the sampling array's landing and on to
    # the pair's INP line, which it meets below the pair's lowest A unit. A
    # second Metal2 pad on B, between the dummies' gate lines, is placed where
    # the extracted couplings of SMPB and SMP onto the held node come out
    # about 0.014 fF apart. Their difference sets the pedestal, the SMPB lag of
    # the strip's drivers pushes it the other way, and this balance keeps both
    # the pedestal at 1.25 V and the driven pedestal inside their rows.
    set held_y [expr {$switch_top - 0.26}]
    stack $bar_x [expr {$read_top + 2.55}] 1 2
    set held_land [dict get $plan held_land]
    set inp_x [lindex $at(pair_inp) 0]
    set inp_y [expr {$pair_bottom + 5.25}]
    stack $bar_x $held_y 1 3
    wire metal3 $bar_x $held_y $bar_x $held_land
    wire metal3 $bar_x $held_land $inp_x $held_land
    stack $inp_x $held_land 3 6
    wire metal3 $inp_x $held_land $inp_x $inp_y
    stack $inp_x $inp_y 2 3 0.15

    # BUFFER OUTPUT
    # INN comes down from the pair beside the load to a Metal2 link under the
    # load, which also takes D2 and the read switch's A.
    set inn_x [lindex $at(pair_inn) 0]
    set d2_x [lindex $at(load_d2) 0]
    set read_y [expr {$read_top - 0.33}]
    paint_box metal2 [expr {$inn_x - 0.15}] [expr {$link_y - 0.15}] [expr {$inn_x + 0.15}] $pair_bottom
    wire metal2 $out_x $link_y $d2_x $link_y
    stack $d2_x $link_y 2 3
    paint_box metal3 [expr {$d2_x - 0.15}] $link_y [expr {$d2_x + 0.15}] [expr {$load_bottom + 0.3}]
    stack $out_x $link_y 2 3
    wire metal3 $out_x $link_y $out_x $read_y
    wire metal3 $out_x $read_y $bar_x $read_y
    stack $bar_x $read_y 1 3
    wire metal2 [lindex $at(pair_dn) 0] $pair_bottom [lindex $at(pair_dn) 0] $gap_y
    wire metal2 [lindex $at(pair_dn) 0] $gap_y $d2_x $gap_y
    stack $d2_x $gap_y 2 3
    paint_box metal3 [expr {$d2_x - 0.15}] [expr {$load_top - 0.3}] [expr {$d2_x + 0.15}] [expr {$gap_y + 0.15}]
    paint_box metal2 [expr {[lindex $at(pair_dp) 0] - 0.15}] [expr {$load_top - 0.3}] [expr {[lindex $at(pair_dp) 0] + 0.15}] [expr {$pair_bottom + 0.3}]

    # TAIL CURRENT
    # CS leaves the tail's drain line on Metal3 and rises past the load to the
    # pair's CS line, below the pair's drain joins.
    set cs_x [lindex $at(pair_cs) 0]
    set cs_y [lindex $at(tail_cs) 1]
    set cs_from [expr {[lindex $at(tail_cs) 2] + 0.3}]
    set cs_top [expr {$pair_bottom + 1.25}]
    stack $cs_from $cs_y 2 3
    wire metal3 $cs_from $cs_y $cs_x $cs_y
    wire metal3 $cs_x $cs_y $cs_x $cs_top
    stack $cs_x $cs_top 2 3

    # CAPACITOR PLATES
    # Bottom plates reach the VSS spine on Metal5. Top plates leave the arrays
    # on TopMetal1 to landings beyond the MIM: the sampling array down to the
    # held node, the band-limiting arrays up to INN.
    lassign [cell_box cap_array] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [port_box cap_array TOP] top_x1 top_y1 top_x2 top_y2
    foreach instance {hold band2 band1} {
        lassign [dict get $plan $instance] cx cy
        set y_mid [expr {$cy + ($cap_y2 - $cap_y1) / 2.0}]
        stack $col_x $y_mid 4 5
        paint_box metal5 [expr {$col_x - 0.19}] [expr {$y_mid - 0.3}] [expr {$cx + 0.3}] [expr {$y_mid + 0.3}]
    }
    lassign [dict get $plan hold] hx hy
    paint_box metal6 [expr {$inp_x - 0.82}] $held_land [expr {$inp_x + 0.82}] [expr {$hy + $top_y1 + 0.5}]
    lassign [dict get $plan band2] b2x b2y
    lassign [dict get $plan band1] b1x b1y
    paint_box metal6 [expr {$b2x + $top_x1}] [expr {$b2y + $top_y2 - 0.5}] [expr {$b2x + $top_x2}] [expr {$b1y + $top_y1 + 0.5}]
    set out_land [dict get $plan out_land]
    set pair_top [dict get $plan pair_top]
    if {$out_land + 0.3 > $pair_top} {
        paint_box metal2 [expr {$inn_x - 0.15}] [expr {$pair_top - 0.3}] [expr {$inn_x + 0.15}] [expr {$out_land + 0.3}]
    }
    stack $inn_x $out_land 2 6 0.15
    paint_box metal6 [expr {$inn_x - 0.82}] [expr {$b1y + $top_y2 - 0.5}] [expr {$inn_x + 0.82}] $out_land
}
