# Usage: tclsh sizing/report.tcl OUT.md RUN_FOLDER
lappend auto_path [file dirname [file normalize [info script]]]
package require coitile::sizing
package require coitile::netlist

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv out_path run_root
set run_root [file normalize $run_root]

set table [coitile::netlist::read_table [file join $root sizing sizes.tcl]]
set analysis [coitile::netlist::read_data [file join $root sizing analysis.tcl]]
set corners [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]]
set netlists [lmap cell {input_pair load_mirror tail_source cascode_mirror edge_left column_buffer} {
    file join $root build schematic $cell.spice
}]

# OPERATING POINTS
set runs {}
set gm_over_id {}
foreach corner $corners {
    set name [dict get $corner name]
    foreach vin {0.5 2.0} {
        set dir [file join $run_root op ${name}_$vin]
        set log [coitile::sizing::spice::run [file join $root benches buffer_op.sp] $netlists $corner [list vin $vin] $dir]
        lappend runs [dict create label "$name $vin V" vdd [dict get $corner vdd] path $log corner $name vin $vin]
        foreach device [coitile::sizing::bias::read_op $log] {
            if {[dict get $device name] eq "xbuf.xpair.xa"} {
                set ratio [expr {[dict get $device gm] / [dict get $device ids]}]
                if {![dict exists $gm_over_id $name] || $ratio < [dict get $gm_over_id $name]} {
                    dict set gm_over_id $name $ratio
                }
            }
        }
    }
}
set verdict [coitile::sizing::bias::check $runs]

# CROSSINGS
# Each input level of a crossing runs once, and the end runs serve both the
# table and the range search.
set crossing_runs {}
proc crossing_run {corner vin} {
    global root run_root netlists crossing_runs
    set name [dict get $corner name]
    set key [format %s_%.3f $name $vin]
    if {![dict exists $crossing_runs $key]} {
        set log [coitile::sizing::spice::run [file join $root benches buffer_op.sp] $netlists $corner [list vin $vin] \
            [file join $run_root crossing $key]]
        set run [dict create label "$name $vin V" vdd [dict get $corner vdd] path $log]
        dict set crossing_runs $key [coitile::sizing::bias::check [list $run]]
    }
    return [dict get $crossing_runs $key]
}

proc crossing_holds {corner vin} {
    return [dict get [crossing_run $corner $vin] pass]
}

# Verdict and least VDS margin of one run, and the overdrive when that is
# what fails
proc rule_cell {verdict} {
    lassign [dict get $verdict least_margin] spare label device
    set text [format "%s, %s %.0f mV" [expr {[dict get $verdict pass] ? "pass" : "fail"}] $device [expr {1000 * $spare}]]
    info default coitile::sizing::bias::check low_pct low_pct
    info default coitile::sizing::bias::check high_pct high_pct
    lassign [dict get $verdict lowest_overdrive] percent label device
    if {$percent < $low_pct} {append text [format ", overdrive %.2f%% (%s)" $percent $device]}
    lassign [dict get $verdict highest_overdrive] percent label device
    if {$percent > $high_pct} {append text [format ", overdrive %.2f%% (%s)" $percent $device]}
    return $text
}

set crossings {}
foreach corner [coitile::sizing::spice::crossings [file join $root sizing analysis.tcl]] {
    set ends [dict create 0.5 [crossing_run $corner 0.5] 2.0 [crossing_run $corner 2.0]]
    set range [coitile::sizing::bias::holding_range [list crossing_holds $corner] 0.5 2.0 1.25 0.010]
    lappend crossings [dict create corner $corner ends $ends range $range]
}

# SWITCH RESISTANCE
set switch_n [dict get $table sample_switch_n]
set switch_p [dict get $table sample_switch_p]
set switch_params [list n_width [dict get $switch_n w]u n_length [dict get $switch_n l]u p_width [dict get $switch_p w]u p_length [dict get $switch_p l]u]
set r_on {}
foreach corner $corners {
    set name [dict get $corner name]
    foreach vin {0.5 1.25 2.0} {
        set dir [file join $run_root ron ${name}_$vin]
        set log [coitile::sizing::spice::run [file join $root benches switch_ron.sp] {} $corner [dict merge $switch_params [list vin $vin]] $dir]
        if {![regexp -line {^ron\s+(\S+)} [read [set handle [open $log]]] -> value]} {
            error "no on-resistance in $log"
        }
        close $handle
        dict set r_on $name $vin $value
    }
}

# SEGMENT LOAD
# C_X of the bus model is the ac load of one off segment, from the extracted
# bus_segment, at the worst of the three input levels.
set segment_netlist [file join $root build extracted bus_segment.spice]
if {![file exists $segment_netlist]} {
    error "no extracted bus_segment at $segment_netlist (signoff extract signoff/slice.toml bus_segment)"
}
set c_x {}
foreach corner $corners {
    set name [dict get $corner name]
    foreach vin {0.5 1.25 2.0} {
        set dir [file join $run_root segment ${name}_$vin]
        set log [coitile::sizing::spice::run [file join $root benches segment_load.sp] [list $segment_netlist] $corner [list vin $vin] $dir]
        set handle [open $log]
        set found [regexp -line {^segment_load\s+(\S+)} [read $handle] -> value]
        close $handle
        if {!$found || ![string is double -strict $value] || $value <= 0} {
            error "no segment load in $log"
        }
        if {![dict exists $c_x $name] || $value > [dict get $c_x $name]} {
            dict set c_x $name $value
        }
    }
}

# SETTLING MODEL
set bus [dict get $analysis bus]
set buffer [dict get $analysis buffer]
set c_load [expr {[dict get $buffer c_out] + [dict get $buffer c_wiring] + [dict get $buffer c_band]}]
set pair [dict get $table input_pair]
set w_pair [expr {[dict get $pair w] * 1e-6}]
set l_pair [expr {[dict get $pair l] * 1e-6}]
set c_in [coitile::sizing::settling::input_cap $w_pair $l_pair [dict get $buffer cox] [dict get $buffer lov]]
set i_tail [coitile::sizing::bias::tail_current $table [dict get $buffer ibias]]
set settling {}
foreach corner $corners {
    set name [dict get $corner name]
    set worst_ron [tcl::mathfunc::max {*}[dict values [dict get $r_on $name]]]
    set r_seg [expr {[dict exists $corner res] && [dict get $corner res] eq "wcs" ? [dict get $bus r_seg_wcs] : [dict get $bus r_seg]}]
    set segment [dict get $c_x $name]
    set p [dict create n [dict get $bus n] r_seg $r_seg c_x $segment r_on $worst_ron \
        c_eqa [dict get $bus c_eqa] c_y [expr {$segment + [dict get $bus c_eqa]}] \
        c_z [expr {[dict get $bus c_ech] + [dict get $bus c_eqa]}]]
    set ratio [dict get $gm_over_id $name]
    set t_bus [coitile::sizing::settling::bus_time [dict replace $p c_z [expr {[dict get $p c_z] + $c_in}]]]
    set t_buffer [coitile::sizing::settling::buffer_time $i_tail [expr {$c_load + $c_in}] [dict get $buffer step] $ratio]
    set least [coitile::sizing::settling::least_tail [dict get $buffer budget] $t_bus [expr {$c_load + $c_in}] [dict get $buffer step] $ratio]
    set area [coitile::sizing::settling::largest_pair_area [dict get $buffer budget] $p $i_tail $c_load [dict get $buffer step] $ratio $l_pair [dict get $buffer cox] [dict get $buffer lov]]
    dict set settling $name [dict create c_x $segment r_on $worst_ron gm_over_id $ratio t_bus $t_bus t_buffer $t_buffer least $least area $area]
}

# REPORT
set lines {}
lappend lines "<!-- Generated by sizing/report.tcl (make, then make docs) from sizing/sizes.tcl, sizing/analysis.tcl and the ngspice runs it lists. Do not edit. -->"
lappend lines "# Sizing" ""
lappend lines "The sizes below are those of the sizing table, which the layout procedures and the netlist writer both read." ""
lappend lines "| Device | Model | W/L (um) | Fingers |" "|---|---|---|---|"
foreach cell {input_pair load_mirror tail_source cascode_mirror bias_diode sample_switch_n sample_switch_p} {
    set size [dict get $table $cell]
    lappend lines "| $cell | [dict get $size model] | [dict get $size w]/[dict get $size l] | [dict get $size nf] |"
}
set cascode [dict get $table cascode_mirror]
lappend lines "" "The cascode devices of cascode_mirror are [dict get $cascode cascode_w]/[dict get $cascode cascode_l] um."
set tail [dict get $table tail_source]
set diode [dict get $table bias_diode]
lappend lines [format "The hand tail current is %.2f uA. The edge cell's cascoded NMOS mirror turns IBIAS (%.2f uA) round 1:1 into bias_diode (%s/%s um), which tail_source (%s/%s um) copies." \
    [expr {$i_tail * 1e6}] [expr {[dict get $buffer ibias] * 1e6}] [dict get $diode w] [dict get $diode l] [dict get $tail w] [dict get $tail l]] ""

lappend lines "## Bias margin rule" ""
lappend lines "Every current-source device must have an overdrive of 5 to 10% of VDD, and every device a VDS at least 50 mV above VDSAT. The figures come from the operating points of benches/buffer_op.sp on the schematic buffer and edge bias, one ngspice run for each corner and input level (folders build/sizing/op/CORNER_VIN)." ""
lappend lines "| Run | Device | VGS-VTH (V) | % of VDD | VDS (V) | VDSAT (V) | Margin (mV) |" "|---|---|---|---|---|---|---|"
foreach run $runs {
    foreach device [coitile::sizing::bias::read_op [dict get $run path]] {
        set overdrive [expr {[dict get $device vgs] - [dict get $device vth]}]
        set percent [expr {[dict get $device role] eq "source" ? [format %.1f [expr {100 * $overdrive / [dict get $run vdd]}]] : "-"}]
        lappend lines [format "| %s | %s | %.3f | %s | %.3f | %.3f | %.0f |" [dict get $run label] [dict get $device name] \
            $overdrive $percent [dict get $device vds] [dict get $device vdss] [expr {1000 * ([dict get $device vds] - [dict get $device vdss])}]]
    }
}
lassign [dict get $verdict lowest_overdrive] value label device
lappend lines "" [format "Lowest overdrive %.2f%% of VDD (%s, %s)." $value $device $label]
lassign [dict get $verdict highest_overdrive] value label device
lappend lines [format "Highest overdrive %.2f%% of VDD (%s, %s)." $value $device $label]
lassign [dict get $verdict least_margin] value label device
lappend lines [format "Least VDS margin %.0f mV (%s, %s)." [expr {1000 * $value}] $device $label]
if {[dict get $verdict pass]} {
    lappend lines "" "The rule holds at every corner and input level."
} else {
    lappend lines "" "The rule fails:" ""
    foreach violation [dict get $verdict violations] {lappend lines "- $violation"}
}

lappend lines "" "## Bias margin rule at the crossings" ""
lappend lines "The specification covers -40 to 85 C and 3.3 V +-10%, which the three corners above do not span. The same bench and rule are therefore run at the crossings below, at 0.5 and 2.0 V input (folders build/sizing/crossing/NAME_VIN). The process selects the MOS section of the kit's library, and the capacitors stay at typical because passives do not enter an operating point. Each rule cell gives the verdict and the device with the least VDS margin. Where the rule fails, the range over which it holds is found by bisection from 1.25 V, upward and downward to 10 mV." ""
lappend lines "| Crossing | Process | Temperature (C) | VDD (V) | Rule at 0.5 V | Rule at 2.0 V | Rule holds (V) |" "|---|---|---|---|---|---|---|"
foreach crossing $crossings {
    set corner [dict get $crossing corner]
    set range [dict get $crossing range]
    if {[dict get $range low] eq ""} {
        set holds "none, fails at 1.25 V"
    } else {
        set holds [format "%.2f to %.2f" [dict get $range low] [dict get $range high]]
    }
    lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [rule_cell [dict get $crossing ends 0.5]] [rule_cell [dict get $crossing ends 2.0]] $holds]
}

lappend lines "" "## Settling" ""
lappend lines "The column-bus model is the Elmore sum of the ladder in \"Analog readout circuits for a filterless color CMOS image sensor\", Appendix B.1, equations (B.1) and (B.2), for 240 segments, with 4.96 time constants to 99.3%. The buffer slews over the 1.5 V step until the error is down to slew rate times time constant, then settles linearly to 0.7%. Its load is [format %.0f [expr {$c_load * 1e15}]] fF, the [format %.0f [expr {[dict get $buffer c_out] * 1e15}]] fF standard load, [format %.0f [expr {[dict get $buffer c_wiring] * 1e15}]] fF of output wiring and the [format %.0f [expr {[dict get $buffer c_band] * 1e15}]] fF of the slice's two band-limiting cap_array instances, plus its own input capacitance from equation (D.11) of Appendix D ([format %.1f [expr {$c_in * 1e15}]] fF for the pair device). The tail current is the hand value above. The on-resistance is the worst of 0.5, 1.25 and 2.0 V from benches/switch_ron.sp (folders build/sizing/ron/CORNER_VIN), and gm/ID is that of the pair device at the worse input end, from the operating points above. C_X is the load of one off segment, from a 1 MHz ac run of benches/segment_load.sp on the extracted bus_segment (signoff extract) at the worst of 0.5, 1.25 and 2.0 V (folders build/sizing/segment/CORNER_VIN). The segment resistance is the hand estimate of sizing/analysis.tcl, because the extracted segment carries no wire resistance." ""
lappend lines "| Corner | C_X (fF) | R_on (kohm) | gm/ID (1/V) | Bus (ns) | Buffer at [format %.2g [expr {$i_tail * 1e6}]] uA (ns) | Total (ns) | Least tail (uA) | Largest pair area (um2) |" "|---|---|---|---|---|---|---|---|---|"
dict for {name row} $settling {
    dict with row {}
    lappend lines [format "| %s | %.2f | %.2f | %.1f | %.0f | %.0f | %.0f | %.3f | %.0f |" $name [expr {$c_x * 1e15}] [expr {$r_on / 1e3}] $gm_over_id \
        [expr {$t_bus * 1e9}] [expr {$t_buffer * 1e9}] [expr {($t_bus + $t_buffer) * 1e9}] [expr {$least * 1e6}] [expr {$area * 1e12}]]
}
lappend lines "" "The least tail current is what the 1 us budget alone asks for. The tail_current row asks for 0.5 uA or more, and the noise row wants more gm, so the tail stays at 1 uA. The largest pair area is far above the [format %.4g [expr {[dict get $table input_pair w] * [dict get $table input_pair l]}]] um2 of each pair device, so the settling budget does not limit the pair, and its size is set by offset, noise and the 12 um pitch."

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle

# MODEL FILE
set settling_ns {}
set bus_ns {}
dict for {name row} $settling {
    dict set settling_ns $name [format %.1f [expr {([dict get $row t_bus] + [dict get $row t_buffer]) * 1e9}]]
    dict set bus_ns $name [format %.2f [expr {[dict get $row t_bus] * 1e9}]]
}
set ranges {}
foreach crossing $crossings {
    dict set ranges [dict get $crossing corner name] [dict get $crossing range]
}
set handle [open [file join $run_root model.tcl] w]
puts $handle [list settling_ns $settling_ns]
puts $handle [list bus_ns $bus_ns]
puts $handle [list tail_ua [format %.3f [expr {$i_tail * 1e6}]]]
puts $handle [list crossings $ranges]
close $handle
