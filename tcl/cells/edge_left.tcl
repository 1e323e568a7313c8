proc coitile::edge_left_uses {} {
    return {bias_diode cascode_mirror clock_driver}
}

proc coitile::edge_left_defaults {} {
    return [dict create label 0.3 driver_gap 2.0 driver_right 0.8]
}

# The bias branch: the cascoded NMOS mirror turns IBIAS around and draws it
# from a diode-connected copy of the column tail, which sets VBP. The sample
# clock drivers stand below it, on the same supplies.
proc coitile::edge_left_draw {{params {}}} {
    set p [dict merge [edge_left_defaults] $params]
    dict with p {}

    # PLACEMENT
    # The mirror's OUT line sits over the diode's gate line, one well space above.
    set tail [cell_box bias_diode]
    set mirror [cell_box cascode_mirror]
    set out_x [port_x cascode_mirror OUT]
    set well_space [rule well_tie_hv]
    set mirror_x [expr {-$out_x}]
    set mirror_y [expr {[lindex $tail 3] + $well_space - [lindex $mirror 1]}]
    place_cell bias_diode 0 0
    place_cell cascode_mirror $mirror_x $mirror_y

    # DIODE CONNECTION
    set top_tail [lindex $tail 3]
    set bottom_mirror [expr {$mirror_y + [lindex $mirror 1]}]
    paint_box metal2 -0.15 [lindex [port_box bias_diode VBP] 1] 0.15 [expr {$bottom_mirror + 0.3}]
    set cs_x [port_x bias_diode CS]
    set bottom_tail [lindex $tail 1]
    set y_cs [expr {[lindex [port_box bias_diode CS] 1] + 0.15}]
    set y_vbp [expr {$top_tail - 0.5}]
    via2 $cs_x $y_cs
    paint_box metal2 [expr {$cs_x - 0.15}] [expr {$y_cs - 0.15}] [expr {$cs_x + 0.15}] [expr {$y_cs + 0.25}]
    via2 0 $y_vbp
    paint_box metal3 [expr {$cs_x - 0.15}] [expr {$y_cs - 0.15}] [expr {$cs_x + 0.15}] [expr {$y_vbp + 0.15}]
    paint_box metal3 -0.15 [expr {$y_vbp - 0.15}] [expr {$cs_x + 0.15}] [expr {$y_vbp + 0.15}]

    # CLOCK DRIVERS
    # The drivers stand right of the diode's Metal3, so that their outputs
    # can rise to the rails clear of the bias branch.
    set driver [cell_box clock_driver]
    set driver_x [expr {[lindex $mirror 2] + $mirror_x - $driver_right - [lindex $driver 2]}]
    set driver_y [expr {$bottom_tail - $driver_gap - [lindex $driver 3]}]
    place_cell clock_driver $driver_x $driver_y
    set driver_top [expr {$driver_y + [lindex $driver 3]}]
    set y_out [expr {$driver_top + $driver_gap / 2.0}]
    foreach port {SMP_OUT SMPB_OUT} {
        set x_out($port) [expr {$driver_x + [port_x clock_driver $port]}]
        paint_box metal3 [expr {$x_out($port) - 0.15}] [expr {$driver_top - 0.3}] [expr {$x_out($port) + 0.15}] [expr {$y_out + 0.15}]
    }

    # DRIVER SUPPLIES
    # VDD rises on Metal1 to the bottom of the diode's ring, VSS runs up the
    # right side to the mirror's ring.
    lassign [port_box clock_driver VDD] x1 y1 x2 y2
    set strap_x [expr {$driver_x + $x1 + 0.5}]
    paint_box metal1 [expr {$strap_x - 0.15}] [expr {$driver_y + $y1}] [expr {$strap_x + 0.15}] [expr {$bottom_tail + [rule well_tie_hv] + 0.15}]
    lassign [port_box clock_driver VSS] x1 y1 x2 y2
    lassign [port_box cascode_mirror VSS] vss_x1 -> vss_x2
    set vss_x1 [expr {$vss_x1 + $mirror_x}]
    set vss_x2 [expr {$vss_x2 + $mirror_x}]
    paint_box metal1 [expr {$driver_x + $x1}] [expr {$driver_y + $y1}] $vss_x2 [expr {$driver_y + $y2}]
    paint_box metal1 $vss_x1 [expr {$driver_y + $y1}] $vss_x2 [expr {$bottom_mirror + 0.3}]

    # PORTS
    set in_x [expr {$mirror_x + [port_x cascode_mirror IN]}]
    set top [expr {$mirror_y + [lindex $mirror 3]}]
    label_box IBIAS metal2 [expr {$in_x - 0.15}] [expr {$top - $label}] [expr {$in_x + 0.15}] $top
    label_box VBP metal2 -0.15 [expr {$top_tail}] 0.15 [expr {$bottom_mirror}]
    set ring [port_box bias_diode VDD]
    label_box VDD metal1 {*}$ring
    lassign [port_box cascode_mirror VSS] x1 y1 x2 y2
    label_box VSS metal1 [expr {$x1 + $mirror_x}] [expr {$y1 + $mirror_y}] [expr {$x2 + $mirror_x}] [expr {$y2 + $mirror_y}]
    set smp_in [expr {$driver_x + [port_x clock_driver SMP]}]
    label_box SMP metal2 [expr {$smp_in - 0.15}] $driver_y [expr {$smp_in + 0.15}] [expr {$driver_y + $label}]
    foreach port {SMP_OUT SMPB_OUT} {
        label_box $port metal3 [expr {$x_out($port) - 0.15}] [expr {$y_out - 0.15}] [expr {$x_out($port) + 0.15}] [expr {$y_out + 0.15}]
    }
}
