proc coitile::clock_driver_defaults {} {
    set stages {}
    foreach stage {input smp smpb} {
        foreach type {n p} {
            set size [sizing driver_${stage}_$type]
            dict set stages $stage $type [list [dict get $size model] [dict get $size w] [dict get $size l]]
        }
    }
    return [dict create stages $stages pitch 2.4 tap 0.30 rail_gap 0.6 gap 3.0]
}

# Sample clock drivers of the strip, one inverter to a column: the input
# inverter, the smp inverter that drives SMP, and the smpb inverter that
# drives SMPB from SMP. NMOS stand in the lower row with their gate contacts
# up, PMOS in the upper row with theirs down, and the gap between the rows
# holds the gate lines and the links between the columns.
proc coitile::clock_driver_draw {{params {}}} {
    set p [dict merge [clock_driver_defaults] $params]
    dict with p {}
    set order {input smp smpb}

    # UNITS
    set wide_n 0.0
    set wide_p 0.0
    set reach 0.0
    foreach stage $order {
        foreach type {n p} contact {top bottom} {
            lassign [dict get $stages $stage $type] model w l
            set name($stage,$type) [mos_unit clock_driver_${stage}_$type $model $w $l $contact]
            set shape($stage,$type) [unit_geometry $name($stage,$type) $model]
            set width($stage,$type) $w
            set reach [expr {max($reach, [lindex [dict get $shape($stage,$type) contacts] 2] + [rule diff_contact])}]
        }
        set wide_n [expr {max($wide_n, $width($stage,n))}]
        set wide_p [expr {max($wide_p, $width($stage,p))}]
    }

    # ROWS
    # NMOS line up their upper diffusion edges and PMOS their lower ones, so
    # that the gate contacts of a row sit at one height.
    set well [rule well_pdiff_hv]
    set n_top [expr {$tap + $rail_gap + $wide_n}]
    set p_bottom [expr {$n_top + $gap}]
    set vdd_y [expr {$p_bottom + $wide_p + $rail_gap}]
    set well_bottom [expr {$p_bottom - $well}]
    set well_top [expr {$vdd_y + $tap + $well}]
    set x_left [expr {-$reach - $well}]
    set x_right [expr {([llength $order] - 1) * $pitch + $reach + $well}]
    set link_y [expr {$n_top + 1.0}]
    set out_y [expr {$n_top + 1.7}]

    # PLACEMENT
    set column 0
    foreach stage $order {
        set x($stage) [expr {$column * $pitch}]
        set y($stage,n) [expr {$n_top - $width($stage,n) / 2.0}]
        set y($stage,p) [expr {$p_bottom + $width($stage,p) / 2.0}]
        foreach type {n p} {
            place_unit $name($stage,$type) [dict get $shape($stage,$type) centre] 0 $x($stage) $y($stage,$type)
            lassign [dict get $shape($stage,$type) contacts] x1 y1 x2 y2
            set offset($stage,$type) [expr {$x2 - [rule contact] / 2.0}]
            set contact_low($stage,$type) [expr {$y($stage,$type) + $y1}]
            set contact_high($stage,$type) [expr {$y($stage,$type) + $y2}]
            lassign [dict get $shape($stage,$type) poly_contact] x1 y1 x2 y2
            set gate_y($stage,$type) [expr {$y($stage,$type) + ($y1 + $y2) / 2.0}]
        }
        incr column
    }

    # WELL AND TAPS
    paint_box nwell $x_left $well_bottom $x_right $well_top
    tap_strip n [expr {$x_left + $well}] $vdd_y [expr {$x_right - $well}] [expr {$vdd_y + $tap}] $x_left $x_right
    tap_strip p $x_left 0 $x_right $tap

    # SOURCES AND DRAINS
    # Sources on the left run to the taps. The drains on the right meet on
    # Metal2 across the gap.
    set bar [expr {[rule contact] / 2.0 + 0.05}]
    foreach stage $order {
        set x_n [expr {$x($stage) - $offset($stage,n)}]
        paint_box metal1 [expr {$x_n - $bar}] 0 [expr {$x_n + $bar}] $contact_high($stage,n)
        set x_p [expr {$x($stage) - $offset($stage,p)}]
        paint_box metal1 [expr {$x_p - $bar}] $contact_low($stage,p) [expr {$x_p + $bar}] [expr {$vdd_y + $tap}]

        set x_n [expr {$x($stage) + $offset($stage,n)}]
        set x_p [expr {$x($stage) + $offset($stage,p)}]
        set y_n [expr {$contact_high($stage,n) - [rule via] / 2.0 - 0.05}]
        set y_p [expr {$contact_low($stage,p) + [rule via] / 2.0 + 0.05}]
        via1 $x_n $y_n
        via1 $x_p $y_p
        wire metal2 $x_n $y_n $x_p $y_p
        set drain($stage) $x_p
    }

    # GATES
    # Each gate line takes its input on a Metal1 stub to the left, away from
    # the drain column.
    foreach stage $order {
        paint_box metal1 [expr {$x($stage) - 0.105}] $gate_y($stage,n) [expr {$x($stage) + 0.105}] $gate_y($stage,p)
        set x_via [expr {$x($stage) - 0.6}]
        paint_box metal1 $x_via [expr {$link_y - 0.15}] $x($stage) [expr {$link_y + 0.15}]
        pad1 $x_via $link_y
        via1 $x_via $link_y
        set input($stage) $x_via
    }

    # LINKS AND OUTPUTS
    paint_box metal2 [expr {$input(input) - 0.15}] 0 [expr {$input(input) + 0.15}] [expr {$link_y + 0.15}]
    foreach from {input smp} to {smp smpb} {
        paint_box metal2 [expr {$drain($from) - 0.15}] [expr {$link_y - 0.15}] [expr {$input($to) + 0.15}] [expr {$link_y + 0.15}]
    }
    foreach stage {smp smpb} {
        stack $drain($stage) $out_y 2 3
        paint_box metal3 [expr {$drain($stage) - 0.15}] $out_y [expr {$drain($stage) + 0.15}] $well_top
    }

    # PORTS
    label_box SMP metal2 [expr {$input(input) - 0.15}] 0 [expr {$input(input) + 0.15}] 0.3
    label_box SMP_OUT metal3 [expr {$drain(smp) - 0.15}] [expr {$well_top - 0.3}] [expr {$drain(smp) + 0.15}] $well_top
    label_box SMPB_OUT metal3 [expr {$drain(smpb) - 0.15}] [expr {$well_top - 0.3}] [expr {$drain(smpb) + 0.15}] $well_top
    label_box VDD metal1 $x_left $vdd_y [expr {$x_left + 0.3}] [expr {$vdd_y + $tap}]
    label_box VSS metal1 $x_left 0 [expr {$x_left + 0.3}] $tap
    return [list $x_left 0 $x_right $well_top]
}
