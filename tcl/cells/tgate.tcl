proc coitile::tgate_defaults {} {
    set n [sizing tgate_n]
    set p [sizing tgate_p]
    return [dict create \
        w_n [dict get $n w] l_n [dict get $n l] dummy_n [dict get $n dummy_w] \
        w_p [dict get $p w] l_p [dict get $p l] dummy_p [dict get $p dummy_w] \
        column_gap 0.60 jumper_gap 0.60]
}

# Main devices share the left column, the PMOS above in the VDD well and the
# NMOS below. The PMOS dummy sits right of the main PMOS and the NMOS dummy
# one jumper further right, so that each dummy's gate line on Metal2 can cross
# the other row to reach its clock, CK below and CKB above. Every dummy
# terminal and the main B terminals meet on a Metal1 strip between the rows.
proc coitile::tgate_draw {{params {}}} {
    set p [dict merge [tgate_defaults] $params]
    dict with p {}

    # UNITS
    set main_p [mos_unit tgate_main_p sg13_hv_pmos $w_p $l_p top]
    set main_n [mos_unit tgate_main_n sg13_hv_nmos $w_n $l_n bottom]
    set twin_p [mos_unit tgate_dummy_p sg13_hv_pmos $dummy_p $l_p top]
    set twin_n [mos_unit tgate_dummy_n sg13_hv_nmos $dummy_n $l_n bottom]
    foreach unit [list $main_p $main_n $twin_p $twin_n] model {sg13_hv_pmos sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos} {
        set shape($unit) [unit_geometry $unit $model]
    }

    # GEOMETRY
    set well [rule well_pdiff_hv]
    set half 0.15
    set wide_p [expr {max($w_p, $dummy_p) / 2.0}]
    set wide_n [expr {max($w_n, $dummy_n) / 2.0}]
    set end_p [expr {$l_p / 2.0 + [rule gate_contact] + [rule contact] / 2.0 + [rule diff_contact]}]
    set end_n [expr {$l_n / 2.0 + [rule gate_contact] + [rule contact] / 2.0 + [rule diff_contact]}]
    set x_main 0.0
    set x_twin_p [expr {2 * $end_p + $column_gap}]
    set x_twin_n [expr {$x_twin_p + $jumper_gap}]
    set y_p 0.0
    set y_ckb [expr {$y_p + $wide_p + 0.82}]
    set well_bottom [expr {$y_p - $wide_p - $well}]
    set y_n [expr {$well_bottom - $well - $wide_n}]
    set y_ck [expr {$y_n - $wide_n - 0.82}]
    set y_strip [expr {($y_p - $wide_p + $y_n + $wide_n) / 2.0}]
    set x_left [expr {-max($end_p, $end_n) - $well}]
    set x_right [expr {max($x_twin_p + $end_p + $well, $x_twin_n + $end_n + 0.30)}]
    set tap 0.30
    set well_top [expr {$y_ckb + $tap / 2.0 + $well}]

    # PLACEMENT
    place_unit $main_p [dict get $shape($main_p) centre] 0 $x_main $y_p
    place_unit $twin_p [dict get $shape($twin_p) centre] 0 $x_twin_p $y_p
    place_unit $main_n [dict get $shape($main_n) centre] 0 $x_main $y_n
    place_unit $twin_n [dict get $shape($twin_n) centre] 0 $x_twin_n $y_n

    # WELL AND TAPS
    paint_box nwell $x_left $well_bottom $x_right $well_top
    tap_strip n [expr {$x_left + $well}] [expr {$y_ckb - $tap / 2.0}] [expr {$x_right - $well}] [expr {$y_ckb + $tap / 2.0}] $x_left $x_right
    tap_strip p $x_left [expr {$y_ck - $tap / 2.0}] $x_right [expr {$y_ck + $tap / 2.0}]

    # TERMINALS
    # Each contact bar is stretched to the strip between the rows: A on the
    # left of the main column, B on the right and both sides of each dummy.
    set bar [expr {[rule contact] / 2.0 + 0.05}]
    set strip_low [expr {$y_strip - $half}]
    set strip_high [expr {$y_strip + $half}]
    foreach unit [list $main_p $twin_p] x [list $x_main $x_twin_p] {
        set x_contact [expr {[lindex [dict get $shape($unit) contacts] 2] - [rule contact] / 2.0}]
        set y_bottom [expr {$y_p + [lindex [dict get $shape($unit) contacts] 1]}]
        foreach side {-1 1} {
            set xc [expr {$x + $side * $x_contact}]
            paint_box metal1 [expr {$xc - $bar}] $strip_low [expr {$xc + $bar}] $y_bottom
        }
    }
    foreach unit [list $main_n $twin_n] x [list $x_main $x_twin_n] {
        set x_contact [expr {[lindex [dict get $shape($unit) contacts] 2] - [rule contact] / 2.0}]
        set y_top [expr {$y_n + [lindex [dict get $shape($unit) contacts] 3]}]
        foreach side {-1 1} {
            set xc [expr {$x + $side * $x_contact}]
            paint_box metal1 [expr {$xc - $bar}] $y_top [expr {$xc + $bar}] $strip_high
        }
    }
    set x_a [expr {$x_main - [lindex [dict get $shape($main_p) contacts] 2] + [rule contact] / 2.0}]
    set x_b [expr {$x_main + [lindex [dict get $shape($main_n) contacts] 2] - [rule contact] / 2.0}]
    paint_box metal1 $x_left $strip_low [expr {$x_a + $bar}] $strip_high
    paint_box metal1 [expr {$x_b - $bar}] $strip_low $x_right $strip_high

    # CLOCKS
    # The gate vias sit 0.1 um outward of the poly contacts to clear the
    # contact bars of these short gates.
    foreach unit [list $main_p $main_n $twin_p $twin_n] x [list $x_main $x_main $x_twin_p $x_twin_n] \
            y_row [list $y_p $y_n $y_p $y_n] outward {1 -1 1 -1} {
        lassign [dict get $shape($unit) poly_contact] -> y1 -> y2
        set y_gate($unit) [expr {$y_row + ($y1 + $y2) / 2.0 + $outward * 0.1}]
        paint_box metal1 [expr {$x - 0.105}] [expr {$y_gate($unit) - $half}] [expr {$x + 0.105}] [expr {$y_gate($unit) + $half}]
        via1 $x $y_gate($unit)
    }
    paint_box metal2 [expr {$x_main - $half}] [expr {$y_gate($main_p) - $half}] [expr {$x_main + $half}] $y_ckb
    paint_box metal2 [expr {$x_main - $half}] $y_ck [expr {$x_main + $half}] [expr {$y_gate($main_n) + $half}]
    paint_box metal2 [expr {$x_twin_p - $half}] $y_ck [expr {$x_twin_p + $half}] [expr {$y_gate($twin_p) + $half}]
    paint_box metal2 [expr {$x_twin_n - $half}] [expr {$y_gate($twin_n) - $half}] [expr {$x_twin_n + $half}] $y_ckb
    paint_box metal2 $x_left [expr {$y_ckb - $half}] $x_right [expr {$y_ckb + $half}]
    paint_box metal2 $x_left [expr {$y_ck - $half}] [expr {$x_twin_p + $half}] [expr {$y_ck + $half}]

    # PORTS
    label_box A metal1 $x_left $strip_low [expr {$x_left + 0.3}] $strip_high
    label_box B metal1 [expr {$x_right - 0.3}] $strip_low $x_right $strip_high
    label_box CKB metal2 $x_left [expr {$y_ckb - $half}] [expr {$x_left + 0.3}] [expr {$y_ckb + $half}]
    label_box CK metal2 $x_left [expr {$y_ck - $half}] [expr {$x_left + 0.3}] [expr {$y_ck + $half}]
    label_box VDD metal1 [expr {$x_right - 0.3}] [expr {$y_ckb - $tap / 2.0}] $x_right [expr {$y_ckb + $tap / 2.0}]
    label_box VSS metal1 [expr {$x_right - 0.3}] [expr {$y_ck - $tap / 2.0}] $x_right [expr {$y_ck + $tap / 2.0}]
}
