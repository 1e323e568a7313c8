proc coitile::bus_segment_defaults {} {
    set nmos [sizing row_select_n]
    set pmos [sizing row_select_p]
    return [dict create \
        nmos_model [dict get $nmos model] \
        nmos_w     [dict get $nmos w] \
        nmos_l     [dict get $nmos l] \
        pmos_model [dict get $pmos model] \
        pmos_w     [dict get $pmos w] \
        pmos_l     [dict get $pmos l] \
        width      12.0 \
        height     12.0 \
        nmos_y     4.6 \
        device_gap 2.0 \
        tap_length 2.0 \
        gate_rail  0.20 \
        supply_rail 0.26 \
    ]
}

# The NMOS sits below the PMOS, both with current flowing across the column.
# The left diffusion of each device is PIX and the right one COL, and the COL
# contacts line up under the Metal2 column wire. Each gate contact lies under
# its own row line, and each tap under its supply line.
proc coitile::bus_segment_draw {{params {}}} {
    set p [dict merge [bus_segment_defaults] $params]
    dict with p {}

    # UNITS
    set nmos [mos_unit bus_segment_nmos $nmos_model $nmos_w $nmos_l bottom]
    set pmos [mos_unit bus_segment_pmos $pmos_model $pmos_w $pmos_l top]
    set x_col [expr {$width / 2.0}]
    set offset_n [expr {$nmos_l / 2.0 + [rule gate_contact]}]
    set offset_p [expr {$pmos_l / 2.0 + [rule gate_contact]}]
    set x_n [expr {$x_col - $offset_n}]
    set x_p [expr {$x_col - $offset_p}]
    set y_n $nmos_y
    set y_p [expr {$nmos_y + $device_gap}]
    set centre_n [gate_centre $nmos $nmos_model]
    set centre_p [gate_centre $pmos $pmos_model]
    place_unit $nmos $centre_n 0 $x_n $y_n
    place_unit $pmos $centre_p 0 $x_p $y_p

    # ROWS
    # The gate contact centre is Cnt.e (0.14 um) plus half a contact beyond
    # the diffusion edge.
    set half_cut [expr {[rule contact] / 2.0}]
    set rail_gap 0.20
    set y_rs [expr {$y_n - $nmos_w / 2.0 - 0.14 - $half_cut}]
    set y_rsb [expr {$y_p + $pmos_w / 2.0 + 0.14 + $half_cut}]
    set step [expr {($gate_rail + $supply_rail) / 2.0 + $rail_gap}]
    set y_vss [expr {$y_rs - $step}]
    set y_vdd [expr {$y_rsb + $step}]
    set y_pix [expr {($y_n + $y_p) / 2.0}]
    set rows [dict create \
        VSS [list $y_vss $supply_rail] \
        RS  [list $y_rs $gate_rail] \
        RSB [list $y_rsb $gate_rail] \
        VDD [list $y_vdd $supply_rail]]
    dict for {net row} $rows {
        lassign $row y rail
        set half [expr {$rail / 2.0}]
        paint_box metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # TAPS
    set tap_half [expr {$half_cut + [rule diff_contact]}]
    set tap_x1 [expr {$x_col - $tap_length / 2.0}]
    set tap_x2 [expr {$x_col + $tap_length / 2.0}]
    foreach y [list $y_vss $y_vdd] diff {hvpsubdiff hvnsubdiff} cont {hvpsubdiffcont hvnsubdiffcont} {
        paint_box $diff $tap_x1 [expr {$y - $tap_half}] $tap_x2 [expr {$y + $tap_half}]
        paint_box $cont [expr {$tap_x1 + [rule diff_contact]}] [expr {$y - $half_cut}] \
            [expr {$tap_x2 - [rule diff_contact]}] [expr {$y + $half_cut}]
    }

    # WELL
    set well [rule well_tie_hv]
    paint_box nwell [expr {$tap_x1 - $well}] [expr {$y_p - $pmos_w / 2.0 - $well}] \
        [expr {$tap_x2 + $well}] [expr {$y_vdd + $tap_half + $well}]

    # PIX AND COL
    # PIX leaves by Metal1 to the left edge. COL drops to the Metal2 wire
    # through one via between the devices.
    set pad_half [expr {$half_cut + 0.05}]  ;# M1.c1 endcap
    set strip_y1 [expr {$y_n + $nmos_w / 2.0 - [rule diff_contact]}]
    set strip_y2 [expr {$y_p - $pmos_w / 2.0 + [rule diff_contact]}]
    set x_pix_n [expr {$x_n - $offset_n}]
    set x_pix_p [expr {$x_p - $offset_p}]
    set pix_x1 [expr {min($x_pix_n, $x_pix_p) - $pad_half}]
    set pix_x2 [expr {max($x_pix_n, $x_pix_p) + $pad_half}]
    set line_half [expr {[rule metal_width] / 2.0}]
    paint_box metal1 $pix_x1 $strip_y1 $pix_x2 $strip_y2
    paint_box metal1 0 [expr {$y_pix - $line_half}] $pix_x2 [expr {$y_pix + $line_half}]
    paint_box metal1 [expr {$x_col - $pad_half}] $strip_y1 [expr {$x_col + $pad_half}] $strip_y2
    pad1 $x_col $y_pix
    via1 $x_col $y_pix
    paint_box metal2 [expr {$x_col - $line_half}] 0 [expr {$x_col + $line_half}] $height

    # PORTS
    set edge 0.3
    label_box COL metal2 [expr {$x_col - $line_half}] [expr {$height - $edge}] [expr {$x_col + $line_half}] $height
    label_box COL metal2 [expr {$x_col - $line_half}] 0 [expr {$x_col + $line_half}] $edge
    label_box PIX metal1 0 [expr {$y_pix - $line_half}] $edge [expr {$y_pix + $line_half}]
    foreach net {RS RSB VDD VSS} {
        lassign [dict get $rows $net] y rail
        set half [expr {$rail / 2.0}]
        label_box $net metal1 0 [expr {$y - $half}] $edge [expr {$y + $half}]
    }
    return [list 0 0 $width $height]
}
