proc coitile::column_slice_wiring_uses {} {
    return {tgate tail_source input_pair load_mirror cap_array}
}

proc coitile::column_slice_wiring_defaults {} {
    return [dict create col_x 0.85 vss_x 0.5 vdd_x 11.8 clock_x 2.5 rdb_x 10.5]
}

# Every wire of the slice between its leaves, drawn at the offsets of the floor
# plan. Rails run on Metal4 across the pitch, the VSS and VDD spines on Metal3
# along the left and right edges.
proc coitile::column_slice_wiring_draw {{params {}}} {
    set p [dict merge [column_slice_wiring_defaults] $params]
    dict with p {}
    set plan [slice_plan]
    set pitch [dict get $plan pitch]
    set top [dict get $plan height]

    # LEAF PORTS
    foreach {name instance cell port} {
        sample_a sample tgate A  sample_b sample tgate B  sample_ck sample tgate CK  sample_ckb sample tgate CKB
        sample_vdd sample tgate VDD  sample_vss sample tgate VSS
        read_a read tgate A  read_b read tgate B  read_ck read tgate CK  read_ckb read tgate CKB
        read_vdd read tgate VDD  read_vss read tgate VSS
        tail_cs tail tail_source CS  tail_vbp tail tail_source VBP  tail_vdd tail tail_source VDD
        pair_inp pair input_pair INP  pair_cs pair input_pair CS  pair_dp pair input_pair DP  pair_dn pair input_pair DN
        load_d1 load load_mirror D1  load_d2 load load_mirror D2  load_vss load load_mirror VSS
    } {
        set at($name) [slice_port $plan $instance $cell $port]
    }
    lassign [dict get $plan pair] pair_x pair_y
    lassign [port_box input_pair INN] inn_x1 inn_y1 inn_x2 inn_y2
    set inn_x [expr {$pair_x + ($inn_x1 + $inn_x2) / 2.0}]
    set held_x [dict get $plan held_x]
    set gap_y [dict get $plan gap_y]

    # RAILS
    dict with plan rails {
        set y_vdd $VDD
        set y_vss $VSS
        set y_smpb $SMPB
        set y_smp $SMP
        set y_vbp $VBP
        set y_vdd_low $VDD_LOW
        set y_out $OUT
    }
    foreach y [list $y_vdd $y_vss $y_smpb $y_smp $y_vbp $y_vdd_low $y_out] {
        paint_box metal4 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    }

    # SPINES
    set y_floor [expr {[lindex $at(read_vss) 3] + 0.2}]
    paint_box metal3 [expr {$vss_x - 0.15}] $y_floor [expr {$vss_x + 0.15}] $y_vss
    stack $vss_x $y_floor 1 3
    stack $vss_x $y_vss 3 4
    paint_box metal1 [expr {$vss_x - 0.15}] [lindex $at(read_vss) 3] [lindex $at(read_vss) 4] [lindex $at(read_vss) 5]
    paint_box metal3 [expr {$vdd_x - 0.15}] $y_vdd_low [expr {$vdd_x + 0.15}] $y_vdd
    stack $vdd_x $y_vdd_low 3 4
    stack $vdd_x $y_vdd 3 4

    # SUPPLY TAPS
    # The clock lines cover the taps inside each switch, so the tap Metal1 is
    # carried out beside the switch for its via stack.
    set sample_right [lindex $at(sample_vdd) 4]
    foreach y [list $y_vdd $y_vss] port {sample_vdd sample_vss} x_via {5.6 5.7} {
        paint_box metal1 $sample_right [lindex $at($port) 3] [expr {$x_via + 0.25}] [lindex $at($port) 5]
        stack $x_via $y 1 4
    }
    set read_left [lindex $at(read_a) 2]
    set vdd_low_x [expr {$read_left - 0.6}]
    paint_box metal1 [expr {$vdd_low_x - 0.15}] [expr {$y_vdd_low - 0.15}] $read_left [expr {$y_vdd_low + 0.15}]
    stack $vdd_low_x $y_vdd_low 1 4
    lassign [dict get $plan load] load_x load_y
    stack [lindex $at(load_vss) 0] $load_y 1 3
    wire metal3 [lindex $at(load_vss) 0] $load_y $vss_x $load_y
    lassign [dict get $plan tail] tail_x tail_y
    set tail_ring_x [expr {2 * $tail_x - [lindex $at(tail_vdd) 0]}]
    stack $tail_ring_x $tail_y 1 3
    wire metal3 $tail_ring_x $tail_y $vdd_x $tail_y

    # CLOCKS AND BIAS
    stack $clock_x [lindex $at(sample_ck) 1] 2 3
    wire metal3 $clock_x [lindex $at(sample_ck) 1] $clock_x $y_smp
    stack $clock_x $y_smp 3 4
    stack $clock_x [lindex $at(sample_ckb) 1] 2 3
    wire metal3 $clock_x [lindex $at(sample_ckb) 1] $clock_x $y_smpb
    stack $clock_x $y_smpb 3 4
    stack [lindex $at(tail_vbp) 0] $y_vbp 2 4
    stack $rdb_x [lindex $at(read_ckb) 1] 2 3
    paint_box metal3 [expr {$rdb_x - 0.15}] 0 [expr {$rdb_x + 0.15}] [lindex $at(read_ckb) 1]

    # COLUMN BUS AND HELD NODE
    set y_a [lindex $at(sample_a) 1]
    paint_box metal3 [expr {$col_x - 0.15}] $y_a [expr {$col_x + 0.15}] $top
    stack $col_x $y_a 1 3
    # The held node leaves B right of the switch, clear of the dummy's gate line.
    set b_x [expr {[lindex $at(sample_b) 4] + 0.3}]
    paint_box metal1 [lindex $at(sample_b) 4] [expr {$y_a - 0.15}] [expr {$b_x + 0.15}] [expr {$y_a + 0.15}]
    stack $b_x $y_a 1 3
    wire metal3 $b_x $y_a $held_x $y_a
    set y_inp [expr {[dict get $plan pair_top] - 0.15}]
    stack $held_x $y_inp 2 3 0.15
    paint_box metal3 [expr {$held_x - 0.15}] $y_inp [expr {$held_x + 0.15}] $y_a

    # BUFFER
    set cs_y [dict get $plan well_gap_y]
    wire metal2 [lindex $at(tail_cs) 0] [lindex $at(tail_cs) 1] [lindex $at(tail_cs) 0] $cs_y
    wire metal2 [lindex $at(tail_cs) 0] $cs_y [lindex $at(pair_cs) 0] [lindex $at(pair_cs) 1]
    paint_box metal2 [expr {[lindex $at(pair_dp) 0] - 0.15}] [lindex $at(load_d1) 1] [expr {[lindex $at(pair_dp) 0] + 0.15}] [lindex $at(pair_dp) 1]
    set d2_x [lindex $at(load_d2) 0]
    wire metal2 [lindex $at(pair_dn) 0] [lindex $at(pair_dn) 1] [lindex $at(pair_dn) 0] $gap_y
    wire metal2 [lindex $at(pair_dn) 0] $gap_y $d2_x $gap_y
    paint_box metal2 [expr {$inn_x - 0.15}] $gap_y [expr {$inn_x + 0.15}] [dict get $plan pair_bottom]
    stack $inn_x $gap_y 2 3
    wire metal3 $inn_x $gap_y $d2_x $gap_y
    stack $d2_x $gap_y 2 3
    paint_box metal3 [expr {$d2_x - 0.15}] [dict get $plan load_top] [expr {$d2_x + 0.15}] [expr {$gap_y + 0.15}]

    # READ SWITCH
    set y_read [lindex $at(read_a) 1]
    set read_a_x [expr {[lindex $at(read_a) 2] + 0.33}]
    paint_box metal3 [expr {$d2_x - 0.15}] [expr {$y_read - 0.15}] [expr {$d2_x + 0.15}] [dict get $plan load_bottom]
    wire metal3 $d2_x $y_read $read_a_x $y_read
    stack $read_a_x $y_read 1 3
    set out_x [expr {[lindex $at(read_b) 4] - 0.25}]
    stack $out_x $y_out 1 4

    # CAPACITOR PLATES
    # Bottom plates reach the VSS spine through Via4 and Via3 on their left
    # border. Top plates leave the array on TopMetal1 to a TopVia1 landing
    # beyond the MIM, down to the held node and to the load output.
    lassign [cell_box cap_array] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [port_box cap_array TOP] top_x1 top_y1 top_x2 top_y2
    foreach instance {hold band2 band1} {
        lassign [dict get $plan $instance] cx cy
        set y_mid [expr {$cy + ($cap_y2 - $cap_y1) / 2.0}]
        stack $vss_x $y_mid 3 5
        paint_box metal5 [expr {$vss_x - 0.19}] [expr {$y_mid - 0.3}] [expr {$cx + 0.3}] [expr {$y_mid + 0.3}]
    }
    lassign [dict get $plan hold] cx cy
    set held_land [expr {[dict get $plan well_gap_y]}]
    stack $held_x $held_land 3 6
    paint_box metal6 [expr {$held_x - 0.82}] [expr {$cy + $top_y2 - 0.5}] [expr {$held_x + 0.82}] $held_land
    lassign [dict get $plan band1] b1x b1y
    lassign [dict get $plan band2] b2x b2y
    set out_land [expr {[dict get $plan load_top] - 0.56}]
    stack $d2_x $out_land 3 6
    paint_box metal6 [expr {$d2_x - 0.82}] $out_land [expr {$d2_x + 0.82}] [expr {$b1y + $top_y1 + 0.5}]
    paint_box metal6 [expr {$b1x + $top_x1}] [expr {$b1y + $top_y2 - 0.5}] [expr {$b1x + $top_x2}] [expr {$b2y + $top_y1 + 0.5}]
}
