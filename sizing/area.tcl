package require Tcl 8.6
package provide coitile::sizing::area 1.0
package require coitile::netlist

namespace eval coitile::sizing::area {
    # Every length the leaves are built from (um). The kit rule is named
    # where the value is one; the others are the leaves' own choices.
    variable values {
        contact          {0.16 Cnt.a}
        diff_contact     {0.07 Cnt.c}
        contact_gate     {0.11 Cnt.f}
        poly_contact     {0.07 Cnt.d}
        poly_space       {0.14 Cnt.e}
        well_pdiff_hv    {0.62 NW.c1}
        well_ndiff_hv    {0.62 NW.d1}
        well_tie_hv      {0.62 NW.e1}
        well_tap_hv      {0.62 NW.f1}
        well_space       {1.80 NW.b1}
        oxide_over       {0.27 TGO.a}
        oxide_space      {0.86 TGO.e}
        mim_space        {0.60 MIM.b}
        mim_border       {0.60 MIM.c}
        ring             {0.30 -}
        ring_gap         {0.45 -}
        pair_ring_gap    {0.40 -}
        pair_gap         {0.60 -}
        pair_gate_inset  {0.22 -}
        pair_line        {0.30 -}
        pair_line_space  {0.23 -}
        pair_ring_space  {0.20 -}
        switch_column    {0.60 -}
        switch_jumper    {0.60 -}
        switch_tap       {0.30 -}
        switch_tap_row   {0.82 -}
        switch_edge      {0.30 -}
        bottom_margin    {0.30 -}
        hold_gap         {0.77 -}
        band_gap         {0.37 -}
        tie_space        {0.21 Act.b}
        switch_stack     {0.30 -}
        oxide_row        {1.41 TGO.e}
    }
    variable pitch 12.0
}

# VALUES
proc coitile::sizing::area::value {name {table {}}} {
    variable values
    if {$table eq ""} {set table $values}
    if {![dict exists $table $name]} {error "area model: no value $name"}
    set number [lindex [dict get $table $name] 0]
    if {![string is double -strict $number] || $number < 0} {
        error "area model: $name is '$number', not a length"
    }
    return $number
}

# A copy of the table with some values replaced, for studies of one rule
proc coitile::sizing::area::with {changes} {
    variable values
    set table $values
    dict for {name number} $changes {
        if {![dict exists $table $name]} {error "area model: no value $name"}
        dict set table $name [lreplace [dict get $table $name] 0 0 $number]
    }
    return $table
}

# Size of one device, from a sizing table entry with any overrides
proc coitile::sizing::area::device {table cell {overrides {}}} {
    if {![dict exists $table $cell]} {error "sizing table has no entry for $cell"}
    set size [dict merge [dict get $table $cell] $overrides]
    coitile::netlist::check_size $cell $size
    return $size
}

proc coitile::sizing::area::positive {cell key number} {
    if {![string is double -strict $number] || $number <= 0} {
        error "sizing entry $cell has $key '$number', not a positive number"
    }
    return $number
}

# PARTS
# A part is a dict of width, height and the kinds of layer at its edges
# (ptap, or nwell:NET). Sides lists what reaches the left and right edges.

# Diffusion beyond the gate edge on a contacted end, and poly beyond the
# diffusion on the contacted side of the gate
proc coitile::sizing::area::diff_end {t} {
    return [expr {[value contact_gate $t] + [value contact $t] + [value diff_contact $t]}]
}

proc coitile::sizing::area::poly_end {t} {
    return [expr {[value poly_space $t] + [value contact $t] + [value poly_contact $t]}]
}

# Charge-balanced switch: main devices in one column, the PMOS dummy and the
# NMOS dummy one and two jumpers to the right
proc coitile::sizing::area::tgate {sizes {t {}}} {
    set n [device $sizes tgate_n]
    set p [device $sizes tgate_p]
    set dummy_n [positive tgate_n dummy_w [expr {[dict exists $n dummy_w] ? [dict get $n dummy_w] : ""}]]
    set dummy_p [positive tgate_p dummy_w [expr {[dict exists $p dummy_w] ? [dict get $p dummy_w] : ""}]]
    set end_n [expr {[dict get $n l] / 2.0 + [diff_end $t]}]
    set end_p [expr {[dict get $p l] / 2.0 + [diff_end $t]}]
    set wide_n [expr {max([dict get $n w], $dummy_n) / 2.0}]
    set wide_p [expr {max([dict get $p w], $dummy_p) / 2.0}]
    set twin_p [expr {2 * $end_p + [value switch_column $t]}]
    set twin_n [expr {$twin_p + [value switch_jumper $t]}]
    set left [expr {max($end_p, $end_n) + [value well_pdiff_hv $t]}]
    set right [expr {max($twin_p + $end_p + [value well_pdiff_hv $t], $twin_n + $end_n + [value switch_edge $t])}]

    set tap_row [expr {[value switch_tap_row $t] + [value switch_tap $t] / 2.0}]
    set height [expr {2 * $wide_p + $tap_row + [value well_tie_hv $t] + [value well_pdiff_hv $t]
        + [value well_ndiff_hv $t] + 2 * $wide_n + $tap_row}]
    return [dict create cell tgate width [expr {$left + $right}] height $height \
        top nwell:VDD bottom ptap sides {nwell:VDD ptap}]
}

# Diode and output device in two rows, gates sharing one contact strip
# between the rows. Turned, the two gates run along y.
proc coitile::sizing::area::load_mirror {sizes {t {}} {turned 0}} {
    set size [device $sizes load_mirror]
    if {[dict get $size nf] != 1} {
        error "load_mirror is drawn with one finger a device, not [dict get $size nf]"
    }
    set across [expr {[dict get $size l] + 2 * ([diff_end $t] + [value ring_gap $t] + [value ring $t])}]
    set along [expr {2 * [dict get $size w] + 2 * ([value poly_space $t] + [value contact $t] / 2.0)
        + 2 * ([value ring_gap $t] + [value ring $t])}]
    if {$turned} {lassign [list $along $across] across along}
    return [dict create cell load_mirror width $across height $along \
        top ptap bottom ptap sides ptap turned $turned]
}

# One finger: current along x in the n-well ring. Split into fingers, the
# gates run across the slice and the fingers stack along y, because fingers
# side by side along x would make the tail wider still.
proc coitile::sizing::area::tail_source {sizes {t {}} {overrides {}}} {
    set size [device $sizes tail_source $overrides]
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set frame [expr {2 * ([value ring_gap $t] + [value ring $t] + [value well_tie_hv $t])}]
    set gate_side [poly_end $t]
    if {$nf == 1} {
        set width [expr {$l + 2 * [diff_end $t] + $frame}]
        set height [expr {$w + $gate_side + $frame}]
    } else {
        set finger [expr {double($w) / $nf}]
        set width [expr {$finger + $gate_side + $frame}]
        set height [expr {$nf * $l + ($nf - 1) * (2 * [value contact_gate $t] + [value contact $t])
            + 2 * [diff_end $t] + $frame}]
    }
    return [dict create cell tail_source width $width height $height \
        top nwell:VDD bottom nwell:VDD sides nwell:VDD fingers $nf]
}

# TURNED PARTS
# A switch turned a quarter has its substrate tap on the left and its n-well
# on the right, with the N+ tap NW.e1 inside the well edge. Two stand one
# over the other, apart by the gap their clock lines need, and the top one
# keeps oxide_row to a P+ ring above, because the thick-oxide markers of the
# two leaves leave notches under TGO.e at the NW.f1 gap.
proc coitile::sizing::area::tgate_turned {sizes {t {}}} {
    set part [tgate $sizes $t]
    return [dict create cell tgate width [dict get $part height] height [dict get $part width] \
        top {clock oxide} bottom {clock oxide} sides {ptap nwell:VDD} left ptap right ntie:VDD]
}

# The tail turned a quarter, its ring NW.e1 inside its well. Beside a turned
# switch the two wells merge and the N+ ties stand Act.b apart.
proc coitile::sizing::area::tail_turned {sizes {t {}} {overrides {}}} {
    set part [tail_source $sizes $t $overrides]
    if {[dict get $part fingers] != 1} {error "the turned tail is drawn with one finger"}
    return [dict create cell tail_source width [dict get $part height] height [dict get $part width] \
        top nwell:VDD bottom nwell:VDD sides nwell:VDD left ntie:VDD right nwell:VDD]
}

# Two columns of units turned across the slice, each with a dummy at both
# ends, in a ring inside the pair's own n-well on CS
proc coitile::sizing::area::input_pair {sizes {t {}} {overrides {}}} {
    set size [device $sizes input_pair $overrides]
    set nf [dict get $size nf]
    set l [dict get $size l]
    if {$nf % 2} {
        error "input_pair needs an even finger count for its common centroid, not $nf"
    }
    set finger [expr {double([dict get $size w]) / $nf}]
    set ring_in [expr {$finger / 2.0 + [value pair_gate_inset $t] + 1.5 * [value pair_line $t]
        + [value pair_line_space $t] + [value pair_ring_space $t]}]
    set outer [expr {[value ring $t] + [value well_tie_hv $t]}]
    set width [expr {$finger + [value pair_gap $t] + 2 * $ring_in + 2 * $outer}]
    set unit_pitch [expr {$l + 2 * [value contact_gate $t] + [value contact $t]}]
    set height [expr {($nf + 1) * $unit_pitch + $l + 2 * [diff_end $t]
        + 2 * ([value pair_ring_gap $t] + $outer)}]
    return [dict create cell input_pair width $width height $height \
        top nwell:CS bottom nwell:CS sides nwell:CS]
}

# Two MIM units side by side on one Metal5 sheet
proc coitile::sizing::area::cap_array {sizes {t {}} {units 2}} {
    set size [device $sizes cap_unit]
    set border [value mim_border $t]
    set width [expr {$units * [dict get $size w] + ($units - 1) * [value mim_space $t] + 2 * $border}]
    set height [expr {[dict get $size l] + 2 * $border}]
    return [dict create cell cap_array width $width height $height]
}

# SPACING
proc coitile::sizing::area::edge_gap {lower upper t} {
    if {$lower eq "clock" && $upper eq "clock"} {return [value switch_stack $t]}
    if {$lower eq "clock" || $upper eq "clock"} {return 0.0}
    if {$lower eq "oxide" || $upper eq "oxide"} {
        return [expr {"ptap" in [list $lower $upper] ? [value oxide_row $t] : 0.0}]
    }
    if {[string match ntie:* $lower] && $lower eq $upper} {
        return [expr {[value tie_space $t] - 2 * [value well_tie_hv $t]}]
    }
    set lower [string map {ntie: nwell:} $lower]
    set upper [string map {ntie: nwell:} $upper]
    if {$lower eq "ptap" && $upper eq "ptap"} {return 0.0}
    if {$lower eq "ptap" || $upper eq "ptap"} {return [value well_tap_hv $t]}
    if {$lower eq $upper} {return 0.0}
    return [value well_space $t]
}

proc coitile::sizing::area::kinds_gap {lower upper t} {
    set gaps {}
    foreach a $lower {
        foreach b $upper {lappend gaps [edge_gap $a $b $t]}
    }
    if {[llength $gaps] == 0} {error "area model: a part with no edge kinds"}
    return [expr {[tcl::mathfunc::max {*}$gaps] + 0.0}]
}

# Room between a part and the slice side. Abutting slices keep the
# thick-oxide marker 0.43 um inside each side, half of TGO.e. The marker
# grows TGO.a around a tap at the edge, and an n-well edge lies NW.e1 outside
# its tie.
proc coitile::sizing::area::side_margin {kinds t} {
    set half [expr {[value oxide_space $t] / 2.0}]
    set margin 0.0
    foreach kind $kinds {
        if {$kind eq "ptap"} {
            set need [expr {$half + [value oxide_over $t]}]
        } else {
            set need [expr {$half - [value well_tie_hv $t] + [value oxide_over $t]}]
        }
        set margin [expr {max($margin, $need)}]
    }
    return $margin
}

# FLOOR PLAN
# A floor plan is a list of rows from the bottom. A row is a list of
# columns placed side by side, and a column a list of parts stacked from the
# bottom. Columns of a row stand on its bottom edge.
proc coitile::sizing::area::column_height {column t} {
    set height 0.0
    set previous {}
    foreach part $column {
        if {$previous ne ""} {
            set height [expr {$height + [kinds_gap [dict get $previous top] [dict get $part bottom] $t]}]
        }
        set height [expr {$height + [dict get $part height]}]
        set previous $part
    }
    return $height
}

proc coitile::sizing::area::column_width {column} {
    return [tcl::mathfunc::max {*}[lmap part $column {dict get $part width}]]
}

proc coitile::sizing::area::column_sides {column {side {}}} {
    return [lsort -unique [concat {*}[lmap part $column {
        expr {$side ne "" && [dict exists $part $side] ? [dict get $part $side] : [dict get $part sides]}
    }]]]
}

# Width a row takes across the slice, margins and gaps included
proc coitile::sizing::area::row_width {row t} {
    set width [side_margin [column_sides [lindex $row 0] left] $t]
    set previous {}
    foreach column $row {
        if {$previous ne ""} {
            set width [expr {$width + [kinds_gap [column_sides $previous right] [column_sides $column left] $t]}]
        }
        set width [expr {$width + [column_width $column]}]
        set previous $column
    }
    return [expr {$width + [side_margin [column_sides [lindex $row end] right] $t]}]
}

proc coitile::sizing::area::row_height {row t} {
    return [tcl::mathfunc::max {*}[lmap column $row {column_height $column $t}]]
}

# Gap between two rows. A column shorter than its row leaves the difference
# above it, which counts against the rule on its top edge.
proc coitile::sizing::area::row_gap {lower upper t} {
    set lower_height [row_height $lower $t]
    set gap 0.0
    foreach below $lower {
        set slack [expr {$lower_height - [column_height $below $t]}]
        set top [dict get [lindex $below end] top]
        foreach above $upper {
            set bottom [dict get [lindex $above 0] bottom]
            set gap [expr {max($gap, [kinds_gap $top $bottom $t] - $slack)}]
        }
    }
    return $gap
}

# Height of the slice, with the width of every row checked against the
# pitch. A row wider than the pitch is refused.
proc coitile::sizing::area::slice {rows t {width_limit {}}} {
    variable pitch
    if {$width_limit eq ""} {set width_limit $pitch}
    set widths {}
    foreach row $rows {
        set width [row_width $row $t]
        lappend widths $width
        if {$width > $width_limit + 1e-9} {
            set names [lmap column $row {join [lmap part $column {dict get $part cell}] " over "}]
            error [format "row of %s is %.2f um wide, over the %.1f um pitch" [join $names " beside "] $width $width_limit]
        }
    }
    set height [value bottom_margin $t]
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {set height [expr {$height + [row_gap $previous $row $t]}]}
        set height [expr {$height + [row_height $row $t]}]
        set previous $row
    }
    return [dict create height $height area [expr {$pitch * $height}] widths $widths]
}

# Height the three capacitor arrays take stacked over the pair and beyond
proc coitile::sizing::area::cap_stack {sizes t} {
    set array [dict get [cap_array $sizes $t] height]
    return [expr {3 * $array + [value hold_gap $t] + [value band_gap $t]}]
}

# CANDIDATES
# Rows of each floor plan. stack is the drawn slice; beside_load_and_tail
# puts the read switch beside the turned load mirror and the sample switch
# beside the tail in fingers; beside_tail puts both switches, one over the
# other, beside the tail in fingers; stacked_beside_tail turns both switches
# and stacks them beside the turned tail, under the load mirror and the pair.
proc coitile::sizing::area::plan_rows {plan sizes t {pair {}} {tail {}}} {
    set switch [tgate $sizes $t]
    set pair_part [input_pair $sizes $t $pair]
    switch -- $plan {
        stack {
            return [list [list [list $switch]] [list [list [load_mirror $sizes $t]]] [list [list $pair_part]] \
                [list [list [tail_source $sizes $t $tail]]] [list [list $switch]]]
        }
        beside_load_and_tail {
            return [list [list [list $switch] [list [load_mirror $sizes $t 1]]] [list [list $pair_part]] \
                [list [list $switch] [list [tail_source $sizes $t $tail]]]]
        }
        beside_tail {
            return [list [list [list [load_mirror $sizes $t]]] [list [list $pair_part]] \
                [list [list $switch $switch] [list [tail_source $sizes $t $tail]]]]
        }
        stacked_beside_tail {
            set turned [tgate_turned $sizes $t]
            return [list [list [list $turned $turned] [list [tail_turned $sizes $t $tail]]] \
                [list [list [load_mirror $sizes $t]]] [list [list $pair_part]]]
        }
        default {error "no floor plan $plan"}
    }
}

# Height and area of one candidate, a dict of plan and the optional pair and
# tail overrides. The capacitor arrays must fit in the height. A wider
# width_limit shows what a refused plan would have given.
proc coitile::sizing::area::candidate {candidate sizes {t {}} {width_limit {}}} {
    foreach key {pair tail} {set $key [expr {[dict exists $candidate $key] ? [dict get $candidate $key] : {}}]}
    if {![dict exists $candidate plan]} {error "candidate has no floor plan"}
    set result [slice [plan_rows [dict get $candidate plan] $sizes $t $pair $tail] $t $width_limit]
    set stack [cap_stack $sizes $t]
    if {$stack > [dict get $result height]} {
        error [format "the capacitor arrays take %.2f um, over the %.2f um slice" $stack [dict get $result height]]
    }
    return $result
}
