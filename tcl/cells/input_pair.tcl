proc coitile::input_pair_defaults {} {
    set size [sizing input_pair]
    return [dict create \
        model     [dict get $size model] \
        finger_w  [expr {[dict get $size w] / [dict get $size nf]}] \
        l         [dict get $size l] \
        fingers   [dict get $size nf] \
        gap       0.60 \
        ring      0.30 \
        ring_gap  0.40 \
    ]
}

# Two columns of units, each with a dummy at both ends. The left column reads
# D A B B A D from the top and the right one D B A A B D, so both devices share
# one centroid. Each unit has its gate contact on the outer side.
proc coitile::input_pair_draw {{params {}}} {
    set p [dict merge [input_pair_defaults] $params]
    dict with p {}
    set pattern [lrepeat [expr {($fingers + 3) / 4}] A B B A]
    set column_a [list D {*}[lrange [concat {*}$pattern] 0 [expr {$fingers - 1}]] D]
    set column_b [lmap unit $column_a {string map {A B B A} $unit}]

    # UNITS
    set left [mos_unit input_pair_unit_left $model $finger_w $l bottom]
    set right [mos_unit input_pair_unit_right $model $finger_w $l top]
    set centre_left [gate_centre $left $model]
    set centre_right [gate_centre $right $model]
    set pitch [expr {$l + 2 * [rule gate_contact]}]
    set x_left 0.0
    set x_right [expr {$finger_w + $gap}]
    set rows [llength $column_a]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $pitch}]
        place_unit $left $centre_left 90 $x_left $y
        place_unit $right $centre_right 90 $x_right $y
    }
    set y_bottom [expr {-($rows - 1) * $pitch}]

    # TERMINAL NETS
    # Terminal k lies between units k-1 and k. Sources alternate with drains.
    set terminals_a {}
    set terminals_b {}
    for {set k 0} {$k <= $rows} {incr k} {
        if {$k % 2 == 0} {
            lappend terminals_a S
            lappend terminals_b S
        } else {
            set unit [lindex $column_a $k]
            if {$unit eq "D"} {set unit [lindex $column_a [expr {$k - 1}]]}
            lappend terminals_a $unit
            lappend terminals_b [string map {A B B A} $unit]
        }
    }

    # GEOMETRY
    set half_w [expr {$finger_w / 2.0}]
    set bar_in [expr {$half_w - [rule diff_contact]}]
    set bar_half [expr {[rule contact] / 2.0 + 0.05}]
    set line_half 0.15
    set drain_off 0.45
    set gate_in [expr {$half_w + 0.22}]
    set gate_out [expr {$gate_in + 2 * $line_half + 0.23}]
    set ring_in [expr {$gate_out + $line_half + 0.20}]
    set diff_end [expr {$l / 2.0 + [rule gate_contact] + [rule contact] / 2.0 + [rule diff_contact]}]
    set ring_top [expr {$diff_end + $ring_gap}]
    set ring_bottom [expr {$y_bottom - $diff_end - $ring_gap}]
    set x_mid [expr {($x_left + $x_right) / 2.0}]
    set x1 [expr {$x_left - $ring_in}]
    set x2 [expr {$x_right + $ring_in}]
    set well [rule well_tie_hv]
    set cell_x1 [expr {$x1 - $ring - $well}]
    set cell_x2 [expr {$x2 + $ring + $well}]
    set cell_y1 [expr {$ring_bottom - $ring - $well}]
    set cell_y2 [expr {$ring_top + $ring + $well}]

    # WELL AND RING
    paint_box nwell $cell_x1 $cell_y1 $cell_x2 $cell_y2
    guard_ring n $x1 $ring_bottom $x2 $ring_top $ring

    # SOURCES
    # Source bars run across the gap. The end ones join the ring, the inner
    # ones reach it through the source line in the gap.
    for {set k 0} {$k <= $rows} {incr k} {
        if {[lindex $terminals_a $k] ne "S"} continue
        set y [expr {$pitch / 2.0 - $k * $pitch}]
        paint_box metal1 [expr {$x_left + $bar_in}] [expr {$y - $bar_half}] [expr {$x_right - $bar_in}] [expr {$y + $bar_half}]
        via1 $x_mid $y
    }
    foreach y_end [list [expr {$pitch / 2.0}] [expr {$y_bottom - $pitch / 2.0}]] {
        set toward [expr {$y_end > 0 ? $ring_top : $ring_bottom}]
        paint_box metal1 [expr {$x_left - $bar_in}] [expr {min($y_end, $toward)}] [expr {$x_right + $bar_in}] [expr {max($y_end, $toward)}]
    }
    paint_box metal2 [expr {$x_mid - $line_half}] $ring_bottom [expr {$x_mid + $line_half}] $cell_y2

    # DRAINS
    # Each column carries a line for each drain. The right column's lines
    # join the left column's on Metal3 below the last unit.
    set lines [dict create \
        A [list [expr {$x_left - $drain_off}] [expr {$x_right + $drain_off}]] \
        B [list [expr {$x_left + $drain_off}] [expr {$x_right - $drain_off}]]]
    set joins [dict create A [expr {$y_bottom + 0.3}] B [expr {$y_bottom - 0.3}]]
    foreach net {A B} {
        lassign [dict get $lines $net] line_left line_right
        set y_join [dict get $joins $net]
        set top_left [expr {$pitch / 2.0 - [lsearch $terminals_a $net] * $pitch}]
        set top_right [expr {$pitch / 2.0 - [lsearch $terminals_b $net] * $pitch}]
        paint_box metal2 [expr {$line_left - $line_half}] $cell_y1 [expr {$line_left + $line_half}] [expr {$top_left + $line_half}]
        paint_box metal2 [expr {$line_right - $line_half}] [expr {$y_join - $line_half}] [expr {$line_right + $line_half}] [expr {$top_right + $line_half}]
        for {set k 0} {$k <= $rows} {incr k} {
            set y [expr {$pitch / 2.0 - $k * $pitch}]
            if {[lindex $terminals_a $k] eq $net} {via1 $line_left $y}
            if {[lindex $terminals_b $k] eq $net} {via1 $line_right $y}
        }
        paint_box metal3 [expr {$line_left - $line_half}] [expr {$y_join - $line_half}] [expr {$line_right + $line_half}] [expr {$y_join + $line_half}]
        via2 $line_left $y_join
        via2 $line_right $y_join
    }

    # GATES
    # The A gate line runs over the gate contacts and the B line outside it.
    # Dummy gates reach the ring, which is the source.
    set y_last [expr {-($rows - 2) * $pitch}]
    set gate_joins [dict create A 0.3 B -0.3]
    foreach side {left right} sign {-1 1} column [list $column_a $column_b] x_column [list $x_left $x_right] {
        set x_a [expr {$x_column + $sign * $gate_in}]
        set x_b [expr {$x_column + $sign * $gate_out}]
        set x_contact [expr {$x_column + $sign * ($half_w + 0.14)}]
        set x_ring [expr {$x_column + $sign * $ring_in}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {-$row * $pitch}]
            switch -- [lindex $column $row] {
                A {
                    pad1 $x_a $y
                    via1 $x_a $y
                }
                B {
                    paint_box metal1 [expr {min($x_contact, $x_b)}] [expr {$y - $line_half}] [expr {max($x_contact, $x_b)}] [expr {$y + $line_half}]
                    pad1 $x_b $y
                    via1 $x_b $y
                }
                D {
                    paint_box metal1 [expr {min($x_contact, $x_ring)}] [expr {$y - $line_half}] [expr {max($x_contact, $x_ring)}] [expr {$y + $line_half}]
                }
            }
        }
        # The left INN line runs the full height, so that the feedback can
        # reach it from the load below as well as from above.
        foreach net {A B} x_line [list $x_a $x_b] {
            set y_join [dict get $gate_joins $net]
            set y_top [expr {$side eq "left" ? $cell_y2 : $y_join + $line_half}]
            set y_low [expr {$side eq "left" && $net eq "B" ? $cell_y1 : $y_last - $line_half}]
            paint_box metal2 [expr {$x_line - $line_half}] $y_low [expr {$x_line + $line_half}] $y_top
            via2 $x_line $y_join
        }
    }
    foreach net {A B} x_l [list [expr {$x_left - $gate_in}] [expr {$x_left - $gate_out}]] x_r [list [expr {$x_right + $gate_in}] [expr {$x_right + $gate_out}]] {
        set y_join [dict get $gate_joins $net]
        paint_box metal3 [expr {$x_l - $line_half}] [expr {$y_join - $line_half}] [expr {$x_r + $line_half}] [expr {$y_join + $line_half}]
    }

    # PORTS
    set edge 0.3
    label_box INP metal2 [expr {$x_left - $gate_in - $line_half}] [expr {$cell_y2 - $edge}] [expr {$x_left - $gate_in + $line_half}] $cell_y2
    label_box INN metal2 [expr {$x_left - $gate_out - $line_half}] [expr {$cell_y2 - $edge}] [expr {$x_left - $gate_out + $line_half}] $cell_y2
    label_box CS metal2 [expr {$x_mid - $line_half}] [expr {$cell_y2 - $edge}] [expr {$x_mid + $line_half}] $cell_y2
    label_box DP metal2 [expr {$x_left - $drain_off - $line_half}] $cell_y1 [expr {$x_left - $drain_off + $line_half}] [expr {$cell_y1 + $edge}]
    label_box DN metal2 [expr {$x_left + $drain_off - $line_half}] $cell_y1 [expr {$x_left + $drain_off + $line_half}] [expr {$cell_y1 + $edge}]
    label_box INN metal2 [expr {$x_left - $gate_out - $line_half}] $cell_y1 [expr {$x_left - $gate_out + $line_half}] [expr {$cell_y1 + $edge}]
    return [list $cell_x1 $cell_y1 $cell_x2 $cell_y2]
}
