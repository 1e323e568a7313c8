proc coitile::edge_left_uses {} {
    return {bias_diode cascode_mirror}
}

proc coitile::edge_left_defaults {} {
    return [dict create label 0.3]
}

# The bias branch: the cascoded NMOS mirror turns IBIAS around and draws it
# from a diode-connected copy of the column tail, which sets VBP.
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
    paint_box metal2 -0.15 [expr {$top_tail - 0.3}] 0.15 [expr {$bottom_mirror + 0.3}]
    set cs_x [port_x bias_diode CS]
    set bottom_tail [lindex $tail 1]
    set y_cs [expr {$bottom_tail + 0.15}]
    set y_vbp [expr {$top_tail - 0.5}]
    via2 $cs_x $y_cs
    paint_box metal2 [expr {$cs_x - 0.15}] $bottom_tail [expr {$cs_x + 0.15}] [expr {$y_cs + 0.25}]
    via2 0 $y_vbp
    paint_box metal3 [expr {$cs_x - 0.15}] [expr {$y_cs - 0.15}] [expr {$cs_x + 0.15}] [expr {$y_vbp + 0.15}]
    paint_box metal3 -0.15 [expr {$y_vbp - 0.15}] [expr {$cs_x + 0.15}] [expr {$y_vbp + 0.15}]

    # PORTS
    set in_x [expr {$mirror_x + [port_x cascode_mirror IN]}]
    set top [expr {$mirror_y + [lindex $mirror 3]}]
    label_box IBIAS metal2 [expr {$in_x - 0.15}] [expr {$top - $label}] [expr {$in_x + 0.15}] $top
    label_box VBP metal2 -0.15 [expr {$top_tail}] 0.15 [expr {$bottom_mirror}]
    set ring [port_box bias_diode VDD]
    label_box VDD metal1 {*}$ring
    lassign [port_box cascode_mirror VSS] x1 y1 x2 y2
    label_box VSS metal1 [expr {$x1 + $mirror_x}] [expr {$y1 + $mirror_y}] [expr {$x2 + $mirror_x}] [expr {$y2 + $mirror_y}]
}
