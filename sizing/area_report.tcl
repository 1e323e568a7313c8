# Usage: tclsh sizing/area_report.tcl OUT.md RUN_FOLDER SIZING_MODEL
lappend auto_path [file dirname [file normalize [info script]]]
package require coitile::sizing
package require coitile::netlist
package require coitile::sizing::area
package require coitile::sizing::figures

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 3} {
    puts stderr "usage: area_report.tcl OUT.md RUN_FOLDER SIZING_MODEL"
    exit 2
}
lassign $argv out_path run_root model_path
set run_root [file normalize $run_root]
source [file join $root tools footprint.tcl]

proc need {data args} {
    if {![dict exists $data {*}$args]} {error "area study has no [join $args]"}
    return [dict get $data {*}$args]
}

set table [coitile::netlist::read_table [file join $root sizing sizes.tcl]]
set buffer [need [coitile::netlist::read_data [file join $root sizing analysis.tcl]] buffer]
set study [coitile::netlist::read_data [file join $root sizing area_study.tcl]]
set model [coitile::netlist::read_data $model_path]
set limits [coitile::sizing::figures::limits [list [file join $root signoff slice.limits.toml] [file join $root signoff slice.toml]]]
set anchors [need $study anchors]
set run_name [need $study run]

# CONDITIONS
# The corners of the limits file and the crossings of the hand analysis that
# have signoff figures. A crossing takes its parent corner's passives.
set conditions {}
foreach corner [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]] {
    set name [dict get $corner name]
    if {![dict exists $anchors $name]} {error "area study has no anchors at corner $name"}
    dict set conditions $name $corner
}
set crossings {}
foreach crossing [coitile::sizing::spice::crossings [file join $root sizing analysis.tcl]] {
    dict set crossings [dict get $crossing name] $crossing
}
dict for {name anchor} $anchors {
    if {[dict exists $conditions $name]} continue
    if {![dict exists $crossings $name]} {error "anchors at $name, which is neither a corner nor a crossing"}
    set parent [need $anchor parent]
    if {![dict exists $conditions $parent]} {error "crossing $name has parent $parent, which is not a corner"}
    set corner [dict get $crossings $name]
    foreach key {res cap} {
        if {[dict exists $conditions $parent $key]} {dict set corner $key [dict get $conditions $parent $key]}
    }
    dict set corner parent $parent
    dict set conditions $name $corner
}

proc parent_of {name} {
    global conditions
    return [expr {[dict exists $conditions $name parent] ? [dict get $conditions $name parent] : $name}]
}

# Anchor of a condition, or of its parent corner when it has none of its own
proc anchor {name key} {
    global anchors
    if {[dict exists $anchors $name $key]} {return [dict get $anchors $name $key]}
    return [need $anchors [parent_of $name] $key]
}

# Condition whose held-node figures a condition uses
proc hold_condition {name} {
    global anchors
    return [expr {[dict exists $anchors $name held] ? $name : [parent_of $name]}]
}

# GEOMETRY
set candidates [need $study candidates]
# The anchors were measured with the pair of their run, which the scaling
# takes as its reference whatever the sizing table holds now.
set anchor_pair [coitile::sizing::area::device $table input_pair [need $study anchor_pair]]
set geometry {}
dict for {name candidate} $candidates {
    if {[catch {coitile::sizing::area::candidate $candidate $table} result]} {
        dict set geometry $name [dict create fits 0 reason $result]
    } else {
        dict set geometry $name [dict merge $result [dict create fits 1]]
    }
}
set drawn_name [need $study drawn]
if {![dict exists $geometry $drawn_name]} {error "the drawn candidate $drawn_name is not in the study"}
set first [dict get $geometry C0]
set drawn [dict get $geometry $drawn_name]
if {![dict get $drawn fits]} {error "the drawn floor plan $drawn_name does not fit: [dict get $drawn reason]"}

proc pair_of {candidate} {
    global table
    set override [expr {[dict exists $candidate pair] ? [dict get $candidate pair] : {}}]
    return [coitile::sizing::area::device $table input_pair $override]
}

proc pair_key {pair} {
    return [format "%s_%s_%s" [dict get $pair w] [dict get $pair l] [dict get $pair nf]]
}

# SCHEMATIC RUNS
# Every pair of a fitting candidate runs the buffer operating point at 0.5 and
# 2.0 V and the noise deck at 1.25 V, at every condition.
set schematics [lmap cell {load_mirror tail_source cascode_mirror edge_left column_buffer} {
    set path [file join $root build schematic $cell.spice]
    if {![file exists $path]} {error "no schematic netlist $path (make netlists)"}
    set path
}]
set c_load [expr {[need $buffer c_out] + [need $buffer c_wiring] + [need $buffer c_band]}]
set cox [need $buffer cox]
set lov [need $buffer lov]
set i_tail [coitile::sizing::bias::tail_current $table [need $buffer ibias]]

proc gate_final {pair} {
    global cox lov
    return [coitile::sizing::settling::input_cap [expr {[dict get $pair w] * 1e-6}] [expr {[dict get $pair l] * 1e-6}] $cox $lov]
}

# Fixed capacitance of the held node at a condition, from the drawn slice
proc hold_anchor {name} {
    global conditions anchor_pair
    set source [hold_condition $name]
    return [coitile::sizing::figures::hold_caps [anchor $source held] [anchor $source hold_gain] \
        [dict get $conditions $source temp] [gate_final $anchor_pair]]
}

proc read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number_in {path text pattern} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "$path has no figure for '$pattern'"
    }
    return $value
}

proc run_pair {pair name} {
    global table root run_root conditions schematics c_load
    set corner [dict get $conditions $name]
    set dir [file join $run_root [pair_key $pair] $name]
    file mkdir $dir
    set netlist [file join $dir input_pair.spice]
    set handle [open $netlist w]
    puts $handle [join [coitile::netlist::input_pair [dict replace $table input_pair $pair]] \n]
    close $handle
    set netlists [list $netlist {*}$schematics]

    set record [dict create runs {}]
    set ratios {}
    foreach vin {0.5 2.0} {
        set log [coitile::sizing::spice::run [file join $root benches buffer_op.sp] $netlists $corner [list vin $vin] [file join $dir op_$vin]]
        dict lappend record runs [dict create label "$name $vin V" vdd [dict get $corner vdd] path $log]
        foreach device [coitile::sizing::bias::read_op $log] {
            if {[dict get $device name] eq "xbuf.xpair.xa"} {
                lappend ratios [expr {[dict get $device gm] / [dict get $device ids]}]
            }
        }
        dict set record out_$vin [number_in $log [read_log $log] {^node out (\S+)}]
    }
    if {[llength $ratios] != 2} {error "no pair operating point in $dir"}
    dict set record gm_over_id [coitile::sizing::figures::least $ratios]
    dict set record track_pct [expr {100.0 * (([dict get $record out_2.0] - [dict get $record out_0.5]) / 1.5 - 1.0)}]

    set fixed [dict get [hold_anchor $name] fixed]
    set log [coitile::sizing::spice::run [file join $root benches buffer_noise.sp] $netlists $corner \
        [list c_fixed [format %.4g $fixed] c_load [format %.4g $c_load]] [file join $dir noise]]
    set text [read_log $log]
    foreach key {gm_pair gm_load cgg_pair held} {
        dict set record $key [number_in $log $text "^point .*\\m$key (\\S+)"]
    }
    foreach key {total pair_flicker load_flicker} {
        dict set record noise_$key [expr {1e6 * [number_in $log $text "^noise .*\\m$key (\\S+)"]}]
    }
    if {abs([dict get $record held] - 1.25) > 0.010} {
        error "noise run void in $dir: the held node sits at [dict get $record held] V, not within 10 mV of 1.25 V"
    }
    return $record
}

set records {}
set pairs [dict create [pair_key $anchor_pair] $anchor_pair]
dict for {name candidate} $candidates {
    if {[dict get $geometry $name fits]} {dict set pairs [pair_key [pair_of $candidate]] [pair_of $candidate]}
}
dict for {key pair} $pairs {
    foreach name [dict keys $conditions] {
        dict set records $key $name [run_pair $pair $name]
    }
}

# HAND FIGURES
# Each figure is the drawn slice's signoff figure, scaled by the hand model
# of the candidate against the same model of the drawn pair.
proc buffer_time {pair record} {
    global i_tail c_load buffer
    return [coitile::sizing::settling::buffer_time $i_tail [expr {$c_load + [gate_final $pair]}] \
        [need $buffer step] [dict get $record gm_over_id]]
}

proc figures_of {pair} {
    global records conditions anchor_pair model study
    set key [pair_key $pair]
    set anchor_key [pair_key $anchor_pair]
    set rows {}
    set detail {}
    foreach name [dict keys $conditions] {
        set record [dict get $records $key $name]
        set base [dict get $records $anchor_key $name]
        set corner [parent_of $name]

        # HELD NODE
        set source [hold_condition $name]
        set caps0 [hold_anchor $name]
        set sample [expr {[dict get $caps0 gate_sample] * [dict get $records $key $source cgg_pair] / [dict get $records $anchor_key $source cgg_pair]}]
        set caps [coitile::sizing::figures::hold_scaled $caps0 [gate_final $pair] $sample]
        set ratio [expr {[dict get $caps0 final] / [dict get $caps final]}]
        dict set detail $name final [dict get $caps final]

        # SETTLING
        set bus [expr {[need $model bus_ns $corner] * 1e-9}]
        set time [expr {$bus + [buffer_time $pair $record]}]
        set time0 [expr {$bus + [buffer_time $anchor_pair $base]}]
        dict set rows settling $name [expr {[anchor $name settling] * $time / $time0}]

        # GAIN ERROR
        # The pedestal slope and the coupling scale with the settled
        # capacitance, the track-mode error with the schematic buffer.
        set charge [expr {[anchor $corner pedestal_slope] - 200.0 * [anchor $corner coupling]}]
        set sign [expr {[anchor $corner gain_track] + $charge < 0 ? -1.0 : 1.0}]
        set change [expr {[dict get $record track_pct] - [dict get $base track_pct] + $charge * ($ratio - 1.0)}]
        dict set rows gain_error $name [expr {abs($sign * [anchor $name gain_error] + $change)}]

        # NOISE
        if {[dict exists [dict get $::anchors $name] held]} {
            set temp [dict get $conditions $name temp]
            set ktc [expr {[anchor $name ktc] * [coitile::sizing::figures::ktc_out $caps $temp] / [coitile::sizing::figures::ktc_out $caps0 $temp]}]
            set amplifier [expr {[anchor $name buffer] * [dict get $record noise_total] / [dict get $base noise_total]}]
            dict set rows noise $name [expr {[anchor $name noise] * hypot($ktc, $amplifier) / hypot([anchor $name ktc], [anchor $name buffer])}]
            dict set detail $name ktc $ktc
            dict set detail $name buffer $amplifier
        }

        # CORNER ROWS
        if {$name ne $corner} continue
        foreach row {pedestal pedestal_mid coupling droop} {
            dict set rows $row $name [expr {[anchor $name $row] * $ratio}]
        }
        foreach row {supply_current tail_current} {
            dict set rows $row $name [anchor $name $row]
        }
    }

    # OFFSET
    # Pelgrom on one pair device and one load device, the load referred to
    # the input by its gm over the pair's at tt
    set offset [need $study offset]
    set mismatch [need $study mismatch]
    set load [coitile::sizing::area::device $::table load_mirror]
    set load_area [expr {[dict get $load w] * [dict get $load l]}]
    set sigmas {}
    foreach candidate_pair [list $anchor_pair $pair] {
        set record [dict get $records [pair_key $candidate_pair] tt]
        lappend sigmas [coitile::sizing::figures::offset_sigma \
            [need $mismatch [dict get $candidate_pair model]] [need $mismatch [dict get $load model]] \
            [expr {[dict get $candidate_pair w] * [dict get $candidate_pair l]}] $load_area \
            [expr {[dict get $record gm_load] / [dict get $record gm_pair]}]]
    }
    set sigma [expr {[need $offset sigma] * [lindex $sigmas 1] / [lindex $sigmas 0]}]
    set ratio [expr {[dict get [hold_anchor tt] final] / [dict get $detail tt final]}]
    set mean0 [need $offset mean]
    set track [need $offset track_mean]
    set mean [expr {$track + ($mean0 - $track) * $ratio}]
    set down0 [expr {$mean0 - 1500.0 * [anchor tt coupling]}]
    set spread [expr {([need $offset each] - abs($down0)) / [need $offset sigma]}]
    set down [expr {$mean - 1500.0 * [dict get $rows coupling tt]}]
    dict set rows offset tt [coitile::sizing::figures::three_sigma $mean $sigma]
    dict set rows offset_each tt [expr {abs($down) + $spread * $sigma}]
    dict set detail tt sigma $sigma
    dict set detail tt mean $mean
    return [dict create rows $rows detail $detail]
}

# STUDY
set shown {settling supply_current gain_error offset offset_each noise pedestal_mid coupling pedestal droop}
set electrical {settling supply_current tail_current gain_error offset offset_each noise pedestal_mid coupling}
set deciding [list {*}$electrical width area]
set margin [need $study margin]
set results {}
set entries {}
dict for {name candidate} $candidates {
    set shape [dict get $geometry $name]
    if {![dict get $shape fits]} continue
    set pair [pair_of $candidate]
    set computed [figures_of $pair]
    set worst {}
    dict for {row figures} [dict get $computed rows] {
        set how [expr {$row eq "pedestal_mid" ? "-magnitude" : "-largest"}]
        dict set worst $row [coitile::sizing::figures::worst $figures $how]
    }
    dict set worst width [list - $coitile::sizing::area::pitch]
    dict set worst area [list - [dict get $shape area]]
    set bias 1
    foreach corner [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]] {
        set verdict [coitile::sizing::bias::check [dict get $records [pair_key $pair] [dict get $corner name] runs]]
        if {![dict get $verdict pass]} {set bias 0}
    }
    set pass $bias
    foreach row $deciding {
        set spare [expr {$row in $electrical ? $margin : 0.0}]
        if {![coitile::sizing::figures::meets [need $limits $row] [lindex [dict get $worst $row] 1] $spare]} {set pass 0}
    }
    dict set results $name [dict create pair $pair worst $worst detail [dict get $computed detail] bias $bias pass $pass]
    lappend entries [list $name [dict get $shape area] $pass]
}
lassign [coitile::sizing::figures::pick $entries] chosen runner_up

# SIGNOFF FIGURES
set signoff [coitile::sizing::figures::read_signoff [file join $root sizing area_signoff.csv] \
    [dict keys $candidates] [list {*}$deciding pedestal droop]]

# REPORT
proc cell {value format} {
    if {$value eq ""} {return ""}
    return [format $format $value]
}

set formats {height %.2f area %.1f settling %.0f supply_current %.3f gain_error %.2f offset %.1f offset_each %.1f
    noise %.1f pedestal_mid %+.2f coupling %.4f pedestal %.2f droop %.3f}

proc limit_text {row} {
    global limits
    set limit [need $limits $row]
    set stretch [expr {[dict exists $limit stretch] && [dict get $limit stretch] eq "true" ? " (stretch)" : ""}]
    if {[dict exists $limit min] && [dict exists $limit max]} {
        return "[dict get $limit min] to [dict get $limit max]$stretch"
    }
    if {[dict exists $limit max]} {return "[dict get $limit max] max$stretch"}
    return "[dict get $limit min] min$stretch"
}

proc pair_text {pair} {
    return [format "%s/%s, %d fingers" [dict get $pair w] [dict get $pair l] [dict get $pair nf]]
}

set plan_names {
    stack "five rows"
    beside_load_and_tail "read switch beside the turned load, sample switch beside the tail in fingers"
    beside_tail "both switches beside the tail in fingers"
    stacked_beside_tail "both switches turned, one over the other beside the turned tail"
}

set lines {}
lappend lines "<!-- Generated by sizing/area_report.tcl (make, then make docs) from sizing/area.tcl, sizing/area_figures.tcl, sizing/area_study.tcl, sizing/area_signoff.csv, sizing/sizes.tcl and the ngspice runs under build/area. Do not edit. -->"
lappend lines "# Area study" ""
set height0 [dict get $first height]
lappend lines [format "The slice is 12 um wide at the column pitch, so its area is 12 um times the height of its rows. The first slice, C0, stacked five rows, the read switch, the load mirror, the input pair under the three capacitor arrays, the tail and the sample switch, and was %.2f um high (%.1f um2). We looked for a floor plan of 420 um2 or less (35.0 um), with 360 um2 (30.0 um) as the stretch, that still meets every row of the specification at every corner and crossing. The slice drawn now is %s, %.2f um high (%.1f um2)." $height0 [dict get $first area] $drawn_name [dict get $drawn height] [dict get $drawn area]] ""
lappend lines "The study has two halves. The area model in sizing/area.tcl builds the box of every part from its device sizes and the values below, the same way as the leaf procedures in tcl/cells, and stacks the parts of each floor plan with the well and oxide rules between them. The hand figures in sizing/area_figures.tcl scale the signoff figures of C0 to each candidate."

# AREA MODEL
lappend lines "" "## Area model" ""
lappend lines "Every length comes from one table. The kit rule is named where the value is one; the others are choices of the leaf procedures." ""
lappend lines "| Value | um | Kit rule |" "|---|---|---|"
dict for {name entry} $coitile::sizing::area::values {
    lassign $entry number rule
    lappend lines "| $name | $number | [expr {$rule eq "-" ? "leaf" : $rule}] |"
}
lappend lines "" "A part that meets another part of the same row, or the slice side, keeps these distances:" ""
lappend lines "- an n-well and a P+ tap stand NW.f1 apart, and n-wells on different nets NW.b1" \
    "- n-wells on the same net, and two P+ taps, may touch. Where both parts have their N+ tie at the edge, as the turned switch and the turned tail do, the wells overlap and the ties stand tie_space apart" \
    "- two turned switches stand switch_stack apart for their clock lines, and a P+ ring above them keeps oxide_row, because the thick-oxide markers that GDS output joins across the leaves leave notches under TGO.e at the NW.f1 gap" \
    "- the thick-oxide marker stays half of TGO.e inside the slice side. It grows TGO.a around a tap at a part's edge and lies NW.e1 less TGO.a inside an n-well edge, which gives a margin of 0.70 um to a tap and 0.08 um to a well." \
    "- the bottom row stands bottom_margin above the slice edge, as in the drawn slice." ""
lappend lines "Slices abut, so each row meets the same row of the next slice, and only the sum of its two side margins matters. The model does not check the corners between different rows of neighbouring slices, which the strip's DRC covers." ""
lappend lines "A row wider than the 12 um pitch is refused, and so is a pair with an odd finger count, which cannot keep its common centroid, or a load mirror with more than one finger a device, which its leaf does not draw. The three capacitor arrays must fit in the slice height, one over another with the drawn gaps." ""
lappend lines "At the drawn sizes the model agrees with the drawn leaves in mag/ and with the tiled slice:" ""
lappend lines "| Part | Model (um) | Drawn (um) | Difference |" "|---|---|---|---|"
foreach cell {tgate load_mirror input_pair tail_source cap_array} {
    set part [coitile::sizing::area::$cell $table]
    lassign [mag_box [file join $root mag $cell.mag]] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set difference [expr {100.0 * max(abs([dict get $part width] - $width) / $width, abs([dict get $part height] - $height) / $height)}]
    lappend lines [format "| %s | %.2f by %.2f | %.2f by %.2f | %.1f%% |" $cell [dict get $part width] [dict get $part height] $width $height $difference]
}
lassign [mag_box [file join $root mag column_slice.mag]] x1 y1 x2 y2
set drawn_height [dict get $drawn height]
lappend lines [format "| column_slice, %s | 12 by %.2f | %.2f by %.2f | %.1f%% |" $drawn_name $drawn_height [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {100.0 * abs($drawn_height - ($y2 - $y1)) / ($y2 - $y1)}]]
lappend lines "" "C0 was drawn at commit 5ddabbd, where the tiled slice measured 12 by 44.23 um and the model gives [format %.2f $height0] um."

# FLOOR PLANS
lappend lines "" "## Floor plans" ""
lappend lines "Each switch row of C0 leaves about 7 um of its width empty. The plan was to put the sample switch beside the tail and the read switch beside the load mirror, with the tail split into fingers and the load mirror turned so that its two gates run along y." ""
set turned [coitile::sizing::area::load_mirror $table {} 1]
set fingers [coitile::sizing::area::tail_source $table {} {nf 2}]
set single [coitile::sizing::area::tail_source $table {} {}]
lappend lines "| Part | Width (um) | Height (um) |" "|---|---|---|"
foreach {label part} [list "tgate" [coitile::sizing::area::tgate $table] \
        "load_mirror, drawn" [coitile::sizing::area::load_mirror $table] "load_mirror, turned" $turned \
        "tail_source, one finger" $single "tail_source, two fingers across the slice" $fingers] {
    lappend lines [format "| %s | %.2f | %.2f |" $label [dict get $part width] [dict get $part height]]
}
set switch [coitile::sizing::area::tgate $table]
lappend lines "" [format "The tail keeps its one finger too wide to stand beside a switch, and two fingers side by side along x would make it wider still. Two fingers across the slice make it %.2f um wide but %.2f um high, taller than the %.2f um switch. The turned load mirror is %.2f um high instead of %.2f um." \
    [dict get $fingers width] [dict get $fingers height] [dict get $switch height] [dict get $turned height] [dict get [coitile::sizing::area::load_mirror $table] height]] ""
lappend lines "| Candidate | Floor plan | Rows from the bottom | Row widths (um) | Height (um) |" "|---|---|---|---|---|"
set row_texts {
    stack "read switch, load mirror, pair, tail, sample switch"
    beside_load_and_tail "read switch and turned load mirror, pair, sample switch and tail"
    beside_tail "load mirror, pair, read and sample switch one over the other beside the tail"
    stacked_beside_tail "read and sample switch one over the other beside the tail, load mirror, pair"
}
foreach name {C0 C1 C2 C8} {
    set candidate [dict get $candidates $name]
    set plan [dict get $candidate plan]
    set shape [dict get $geometry $name]
    if {[dict get $shape fits]} {
        set widths [join [lmap width [dict get $shape widths] {format %.2f $width}] ", "]
        set height [format %.2f [dict get $shape height]]
    } else {
        set widths [dict get $shape reason]
        set height "refused"
    }
    lappend lines "| $name | [dict get $plan_names $plan] | [dict get $row_texts $plan] | $widths | $height |"
}
set unchecked [coitile::sizing::area::candidate [dict get $candidates C1] $table {} 100.0]
regexp {is (\S+) um wide} [dict get $geometry C1 reason] -> c1_width
lappend lines "" [format "C1 does not fit. The read switch and the turned load mirror need %s um of the 12 um pitch with their margins and the NW.f1 gap between the switch's well and the mirror's ring. Even on a wider pitch C1 would be %.2f um high, because the turned mirror gives back most of the height that the read switch row saves." $c1_width [dict get $unchecked height]]
lappend lines "" "C2 keeps the load mirror as drawn and stacks both switches beside the tail, whose fingers are tall enough for two switches. The read switch then sits at the top of the slice with the sample switch, away from the load mirror that drives it. The three capacitor arrays stay over the pair and reach over the tail or the load where the pair is shorter than their stack." ""
set turned_switch [coitile::sizing::area::tgate_turned $table]
set turned_tail [coitile::sizing::area::tail_turned $table]
lappend lines [format "C8 turns both switches a quarter, so that each is %.2f um wide and %.2f um high with its substrate tap on the left and its n-well on the right, and stands them one over the other beside the tail, also turned and in one finger (%.2f by %.2f um). The wells of the switches and the tail are all on VDD and merge, so the row needs %.2f um of the pitch. The row is as high as the two switches and their gap, %.2f um, and the load mirror and the pair follow as drawn. The buffer output reaches the read switch beside the load, the held node reaches the pair's gate line from below, and COL runs down the left side under the VSS spine to the sample switch. RD and RDB enter at the bottom edge under the read switch, as before." \
    [dict get $turned_switch width] [dict get $turned_switch height] [dict get $turned_tail width] [dict get $turned_tail height] \
    [lindex [dict get $drawn widths] 0] [coitile::sizing::area::column_height [list $turned_switch $turned_switch] {}]] ""
lappend lines "The pair is the next largest part. Its height is set by its finger count and gate length, not its width, so the variants C3 to C7 give it two wider fingers of 3.4 um a side instead of four of 2 um and step the gate length down from 2.35 um, where the gate area stays about that of the drawn pair. C9 is the floor plan of C8 with the pair of C6." ""
lappend lines "| Pair (W/L um, fingers) | Gate area (um2) | Width (um) | Height (um) |" "|---|---|---|---|"
dict for {key pair} $pairs {
    set part [coitile::sizing::area::input_pair $table {} $pair]
    lappend lines [format "| %s | %.1f | %.2f | %.2f |" [pair_text $pair] [expr {[dict get $pair w] * [dict get $pair l]}] [dict get $part width] [dict get $part height]]
}

# HAND FIGURES
lappend lines "" "## Hand figures" ""
lappend lines "Every hand figure starts from the signoff figure of the drawn slice at the same corner or crossing ($run_name, doc/column_slice.md) and scales it by the hand model of the candidate over the same model of the drawn slice. At C0 each figure is therefore the signoff figure itself. The inputs at each condition come from ngspice on the schematic buffer and edge bias with the candidate's pair: operating points of benches/buffer_op.sp at 0.5 and 2.0 V, and benches/buffer_noise.sp at 1.25 V (folders build/area/PAIR/CONDITION)." ""
lappend lines "- A floor plan that keeps every device size leaves every hand figure alone. The tail in two fingers is the same device. What the floor plan changes is the wiring, and only signoff on the extracted slice can tell by how much. In C2 the buffer output runs the height of the pair to the read switch, and RD and RDB, which enter at the bottom edge of the drawn slice, must cross the slice or enter at the top." \
    "- The held node is sampled on the array, its wiring and the pair's gate. Once the switch opens the buffer moves the common source after the node, which leaves the sampled charge on the smaller settled capacitance, so the hold gain is the ratio of the two. Both are taken from the held-node noise and hold gain that signoff measured, and the settled gate share from equation (D.11) of doc/sizing.md is taken off to give the fixed part. A candidate's pair changes the gate shares, the settled one by (D.11) and the sampling one in proportion to the pair device's gate capacitance at the operating point." \
    "- Noise is the kT/C share, sqrt(kT C_sample) / C_settled at the output, and the buffer share scaled by the schematic buffer's .noise at 1 Hz to 1 GHz with the held node floating on its fixed capacitance, added in power. The .noise carries the pair's thermal and flicker noise, its gm against the load's, and the gate coupling that feeds the buffer noise back onto the node." \
    "- Offset is the mean plus or less 3 sigma at tt. Sigma scales as the Pelgrom sum of the pair device (4.5 mV um) and the load device (7 mV um, referred to the input by its gm over the pair's), each over the square root of its gate area. The mean is the track-mode mean plus the pedestal and coupling share, which goes as one over the settled capacitance. The offset_each figure keeps the worst sample's distance from the mean, in sigmas, of the drawn slice, with COL moving down." \
    "- Settling scales as the bus time of doc/sizing.md plus the buffer's slew and linear settling with the candidate's input capacitance and gm/ID." \
    "- Pedestal, pedestal at 1.25 V, coupling and droop go as one over the settled capacitance. Gain error adds the change of the schematic's track-mode error and of the pedestal slope and coupling share to the signoff figure." \
    "- The supply and tail currents depend on the tail and the bias branch alone, which no candidate changes." ""
lappend lines "A crossing takes the pedestal slope and coupling of its parent corner (ss_hot for ss_cold_low, ff_cold for ff_hot_low). Offset has signoff figures at tt only, and the pedestal, coupling and droop rows at the three corners only. A candidate must also keep the bias margin rule of doc/sizing.md at the three corners." ""

lappend lines "| Pair (W/L um, fingers) | Offset sigma at tt (mV) | Settled node at tt (fF) | kT/C at ff_hot_low (uV) | Buffer at ff_hot_low (uV) | Pair flicker in the schematic buffer at ff_hot_low (uV) | Schematic buffer at ff_hot_low (uV) | Bias rule |" "|---|---|---|---|---|---|---|---|"
set seen {}
dict for {name result} $results {
    set key [pair_key [dict get $result pair]]
    if {$key in $seen} continue
    lappend seen $key
    set detail [dict get $result detail]
    set record [dict get $records $key ff_hot_low]
    lappend lines [format "| %s | %.2f | %.1f | %.1f | %.1f | %.1f | %.1f | %s |" [pair_text [dict get $result pair]] \
        [dict get $detail tt sigma] [expr {[dict get $detail tt final] * 1e15}] \
        [dict get $detail ff_hot_low ktc] [dict get $detail ff_hot_low buffer] \
        [dict get $record noise_pair_flicker] [dict get $record noise_total] \
        [expr {[dict get $result bias] ? "holds" : "fails"}]]
}

set keys [dict keys $pairs]
set first [dict get $records [lindex $keys 0] ff_hot_low]
set last [dict get $records [lindex $keys end] ff_hot_low]
set reshaped [dict get $records [pair_key [pair_of [dict get $candidates C3]]] ff_hot_low]
proc flicker_share {record} {
    return [expr {100.0 * pow([dict get $record noise_pair_flicker] / [dict get $record noise_total], 2)}]
}
lappend lines "" [format "The pair's flicker noise is %.1f%% of the schematic buffer's noise power at ff_hot_low with the drawn pair and %.1f%% with %s, so the smaller pair raises it, but it stays small. The shorter gate lowers the gate capacitance that couples the buffer noise back onto the floating node (%.1f fF against %.1f fF at the operating point) and raises the pair's gm (%.2f uS against %.2f uS), so the buffer share falls, and the kT/C share falls with the smaller sampling capacitance. The same-area pair of C3 has the lower W/L, less gm (%.2f uS) and more gate capacitance (%.1f fF), and its noise rises. Offset and the pedestal at 1.25 V move the other way as the pair shrinks." \
    [flicker_share $first] [flicker_share $last] [pair_text [dict get $pairs [lindex $keys end]]] \
    [expr {[dict get $last cgg_pair] * 1e15}] [expr {[dict get $first cgg_pair] * 1e15}] \
    [expr {[dict get $last gm_pair] * 1e6}] [expr {[dict get $first gm_pair] * 1e6}] \
    [expr {[dict get $reshaped gm_pair] * 1e6}] [expr {[dict get $reshaped cgg_pair] * 1e15}]]

# STUDY TABLE
lappend lines "" "## Study" ""
lassign [dict get $results C0 worst tail_current] tail_condition tail_worst
lappend lines [format "Each figure is the worst over tt, ss_hot, ff_cold and the crossings ss_cold_low and ff_hot_low, with the condition where it falls. The width row is the 12 um pitch for every candidate that fits, and the tail current row, which no candidate changes, is at worst %.3f uA against %s uA." $tail_worst [limit_text tail_current]] ""
set header "| Candidate | Floor plan | Height (um) | Area (um2) | Settling (ns) | Supply (uA) | Gain error (%) | Offset (mV) | Offset, each (mV) | Noise (uV) | Pedestal at 1.25 V (mV) | Coupling (V/V) | Pedestal (mV) | Droop (mV) | By |"
lappend lines $header "|[string repeat ---| 15]"
lappend lines "| Limit | | | [limit_text area] | [join [lmap row $shown {limit_text $row}] " | "] | |"
foreach name [dict keys $candidates] {
    set candidate [dict get $candidates $name]
    set shape [dict get $geometry $name]
    set plan [dict get $plan_names [dict get $candidate plan]]
    if {[dict exists $candidate pair]} {append plan ", pair [pair_text [pair_of $candidate]]"}
    if {![dict get $shape fits]} {
        lappend lines "| $name | $plan | refused | | [string repeat " |" 10] hand |"
        continue
    }
    set result [dict get $results $name]
    set cells [list [format %.2f [dict get $shape height]] [format %.1f [dict get $shape area]]]
    foreach row $shown {
        lassign [dict get $result worst $row] condition value
        lappend cells "[cell $value [dict get $formats $row]] ($condition)"
    }
    lappend lines "| $name | $plan | [join $cells " | "] | hand |"
    set runs [expr {[dict exists $signoff $name] ? [dict get $signoff $name] : {}}]
    if {[dict size $runs] == 0 && $name in [list $chosen $runner_up]} {
        lappend lines "| $name | | [string repeat " |" 13] signoff, not run yet |"
    }
    dict for {run figures} $runs {
        set cells [list "" [cell [expr {[dict exists $figures area] ? [dict get $figures area] : ""}] %.1f]]
        foreach row $shown {
            lappend cells [cell [expr {[dict exists $figures $row] ? [dict get $figures $row] : ""}] [dict get $formats $row]]
        }
        lappend lines "| $name | | [join $cells " | "] | $run |"
    }
}
set chosen_shape [dict get $geometry $chosen]
set runner_shape [dict get $geometry $runner_up]
set percent [format %.0f [expr {100.0 * $margin}]]
lappend lines "" [format "A candidate must fit the pitch, keep the bias margin rule at every corner and meet every binding row, the pedestal at 1.25 V and the coupling with %s%% of each limit to spare, because its hand figures are scaled from the drawn slice and leave out the wiring of its floor plan. The stretch rows, pedestal and droop, do not take part in the choice." $percent] ""
set failing {}
dict for {name shape} $geometry {
    if {![dict get $shape fits]} {lappend failing "- $name does not fit the pitch"}
}
dict for {name result} $results {
    if {[dict get $result pass]} continue
    set rows {}
    foreach row $deciding {
        lassign [dict get $result worst $row] condition value
        set spare [expr {$row in $electrical ? $margin : 0.0}]
        if {[coitile::sizing::figures::meets [need $limits $row] $value $spare]} continue
        set verdict [expr {[coitile::sizing::figures::meets [need $limits $row] $value] ? "keeps less than $percent% on" : "misses"}]
        lappend rows "$verdict $row at $condition"
    }
    if {![dict get $result bias]} {lappend rows "breaks the bias margin rule"}
    lappend failing "- $name [join $rows {, }]"
}
if {[llength $failing] > 0} {lappend lines "These candidates do not pass:" "" {*}$failing ""}
lappend lines [format "The hand analysis picks %s, %.2f um high and %.1f um2, the least area of those that pass. The runner-up is %s, %.2f um high and %.1f um2." \
    $chosen [dict get $chosen_shape height] [dict get $chosen_shape area] $runner_up [dict get $runner_shape height] [dict get $runner_shape area]]
lappend lines "" "The signoff lines come from sizing/area_signoff.csv, which lists the worst figure of each row by candidate and run. C0's figures are those of its last run, and $drawn_name's are those of doc/column_slice.md."
set hand_refused [expr {![dict get $results $drawn_name pass]}]
if {$drawn_name ni [list $chosen $runner_up]} {
    lappend lines "" [format "The slice drawn in this revision is %s, not the hand pick. It keeps every device size of C0, so its hand figures are C0's signoff figures, and %s" $drawn_name \
        [expr {$hand_refused ? "the hand rule refuses it, as listed above. Signoff on its extracted slice meets every binding row, noise included, so it stands as the drawn candidate." : "it passes the hand rule."}]]
    lappend lines "" "$chosen and $runner_up change the pair to two fingers and are not drawn yet, so their signoff lines stay empty. They are the next step for the 360 um2 stretch target."
}

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
