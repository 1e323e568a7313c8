# Usage: tclsh sizing/pedestal.tcl OUT.md RUN_FOLDER
lappend auto_path [file dirname [file normalize [info script]]]
package require coitile::sizing
package require coitile::netlist

namespace eval coitile::pedestal {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc coitile::pedestal::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures printed by benches/pedestal_tgate.sp
proc coitile::pedestal::read_log {path} {
    set text [read_text $path "pedestal log"]
    set figures {}
    foreach key {tracked_v held_v pedestal_mv} {
        if {![regexp -line "^$key = (.*)\$" $text -> value]} {
            error "pedestal log $path has no $key line"
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "pedestal log $path: $key is '$value', not a number"
        }
        dict set figures $key $value
    }
    foreach device {switch_n switch_p} {
        if {![regexp -line "^$device vgs (\\S+) vth (\\S+)\$" $text -> vgs vth]} {
            error "pedestal log $path has no operating point for $device"
        }
        foreach key {vgs vth} {
            if {![string is double -strict [set $key]]} {
                error "pedestal log $path: $device $key is '[set $key]', not a number"
            }
            dict set figures ${device}_$key [set $key]
        }
    }
    return $figures
}

# Entry of largest magnitude in a list of {label value} pairs
proc coitile::pedestal::worst {entries} {
    if {[llength $entries] == 0} {
        error "no pedestal figures to compare"
    }
    set pick {}
    foreach entry $entries {
        lassign $entry label value
        if {![string is double -strict $value]} {
            error "pedestal figure of $label is '$value', not a number"
        }
        if {$pick eq "" || abs($value) > abs([lindex $pick 1])} {
            set pick $entry
        }
    }
    return $pick
}

# Leading number of a parameter in one .model card of a kit model file
proc coitile::pedestal::model_value {text model key} {
    if {![regexp -nocase -indices "\\.model\\s+$model\\M" $text where]} {
        error "model $model not found"
    }
    set rest [string range $text [lindex $where 1] end]
    if {[regexp -nocase -indices {\n\.model\s} $rest next]} {
        set rest [string range $rest 0 [lindex $next 0]]
    }
    if {![regexp -nocase "\\m$key\\s*=\\s*'?\\s*(\[-+0-9.eE\]+)" $rest -> value] || ![string is double -strict $value]} {
        error "model $model has no numeric $key"
    }
    return $value
}

# A .param of one .LIB section of a kit corner file
proc coitile::pedestal::section_value {text section name} {
    if {![regexp -nocase "\\.lib\\s+$section\\s*\\n(.*?)\\n\\.endl\\s+$section\\M" $text -> body]} {
        error "section $section not found"
    }
    if {![regexp -nocase "\\.param\\s+$name\\s*=\\s*(\\S+)" $body -> value] || ![string is double -strict $value]} {
        error "section $section has no numeric $name"
    }
    return $value
}

proc coitile::pedestal::main {out_path run_root} {
    variable root
    set shown_root $run_root
    set run_root [file normalize $run_root]
    set bench [file join $root benches pedestal_tgate.sp]

    set table [coitile::netlist::read_table [file join $root sizing sizes.tcl]]
    set corners [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]]
    set switch_n [dict get $table tgate_n]
    set switch_p [dict get $table tgate_p]

    # SCHEMATICS
    set cells {input_pair load_mirror tail_source cascode_mirror edge_left column_buffer cap_array}
    set buffer [lmap cell $cells {file join $root build schematic $cell.spice}]
    foreach path [concat $buffer [list [file join $root build schematic tgate.spice]]] {
        if {![file exists $path]} {
            error "$path not found, run make first"
        }
    }
    set drawn [split [string trim [read_text [file join $root build schematic tgate.spice] schematic]] \n]
    if {[lrange $drawn 1 end] ne [coitile::netlist::tgate $table]} {
        error "build/schematic/tgate.spice does not match the sizing table, run make first"
    }

    # The half-size variant is written from the same netlist writer into the run folder.
    set half_table [dict replace $table \
        tgate_n [dict replace $switch_n dummy_w [expr {[dict get $switch_n w] / 2.0}]] \
        tgate_p [dict replace $switch_p dummy_w [expr {[dict get $switch_p w] / 2.0}]]]
    file mkdir $run_root
    set half_netlist [file join $run_root tgate_half.spice]
    set handle [open $half_netlist w]
    puts $handle [join [coitile::netlist::tgate $half_table] \n]
    close $handle

    # ngspice resolves the tgate instance of the deck even when its .if branch is off,
    # so the variant without dummies still includes the cell.
    set variants [dict create \
        sized [list [concat $buffer [list [file join $root build schematic tgate.spice]]] 1] \
        half [list [concat $buffer [list $half_netlist]] 1] \
        bare [list [concat $buffer [list [file join $root build schematic tgate.spice]]] 0]]
    set base [list n_width [coitile::netlist::um [dict get $switch_n w]] n_length [coitile::netlist::um [dict get $switch_n l]] \
        p_width [coitile::netlist::um [dict get $switch_p w]] p_length [coitile::netlist::um [dict get $switch_p l]]]

    # PEDESTAL RUNS
    set levels {0.5 1.25 2.0}
    set results {}
    dict for {variant setup} $variants {
        lassign $setup netlists balanced
        foreach corner $corners {
            set name [dict get $corner name]
            foreach vin $levels {
                set folder [file join $variant ${name}_$vin]
                set params [concat $base [list vin $vin balanced $balanced skew 0]]
                set log [coitile::sizing::spice::run $bench $netlists $corner $params [file join $run_root $folder]]
                dict set results $variant $name $vin [dict merge [read_log $log] [list folder [file join $shown_root $folder]]]
            }
        }
    }

    # SKEW
    set tt [lindex $corners 0]
    set skew_folder [file join skew [dict get $tt name]_1.25]
    set params [concat $base [list vin 1.25 balanced 1 skew 2n]]
    set log [coitile::sizing::spice::run $bench [lindex [dict get $variants sized] 0] $tt $params [file join $run_root $skew_folder]]
    set skewed [read_log $log]

    # HAND ESTIMATE
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set mos [read_text [file join $kit sg13g2_moshv_parm.lib] "model file"]
    set mos_corner [read_text [file join $kit cornerMOShv.lib] "corner file"]
    set cap_corner [read_text [file join $kit cornerCAP.lib] "corner file"]
    set cap_model [read_text [file join $kit capacitors_mod.lib] "model file"]
    set eps0 8.854e-12
    foreach {type model} {n sg13g2_hv_nmos_psp p sg13g2_hv_pmos_psp} {
        set scale [section_value $mos_corner mos_tt sg13g2_hv_${type}mos_toxo]
        set tox($type) [expr {[model_value $mos $model toxo] * $scale}]
        set cox($type) [expr {$eps0 * [model_value $mos $model epsroxo] / $tox($type)}]
        set lov($type) [model_value $mos $model lov]
    }
    set area_cap [section_value $cap_corner cap_typ cap_carea]
    set edge_cap [model_value $cap_model cmim_core cjsw]
    set unit [dict get $table cap_unit]
    set units [llength [lsearch -all [coitile::netlist::cap_array $table] "* cap_cmim *"]]
    set c_array [expr {$units * ($area_cap * [dict get $unit w] * [dict get $unit l] \
        + $edge_cap * 2.0 * ([dict get $unit w] + [dict get $unit l]))}]
    set pair [dict get $table input_pair]
    set c_input [coitile::sizing::settling::input_cap [expr {[dict get $pair w] * 1e-6}] [expr {[dict get $pair l] * 1e-6}] $cox(p) $lov(p)]
    set c_held [expr {$c_array + $c_input}]

    set probe [dict get $results bare [dict get $tt name] 1.25]
    set vdd [dict get $tt vdd]
    foreach {type size} [list n $switch_n p $switch_p] {
        set w [expr {[dict get $size w] * 1e-6}]
        set l [expr {[dict get $size l] * 1e-6}]
        # PSP reports the PMOS vgs and vth as magnitudes.
        set overdrive($type) [expr {max(0.0, [dict get $probe switch_${type}_vgs] - [dict get $probe switch_${type}_vth])}]
        set channel($type) [expr {$w * $l * $cox($type) * $overdrive($type)}]
        set overlap($type) [expr {$w * $lov($type) * $cox($type)}]
    }
    set charge [expr {($channel(p) - $channel(n)) / 2.0 + $vdd * ($overlap(p) - $overlap(n))}]
    set estimate [expr {1000.0 * $charge / $c_held}]
    set simulated [dict get $probe pedestal_mv]
    set ratio [expr {$simulated / $estimate}]

    # LIMITS
    set sized_entries {}
    set half_entries {}
    set bare_entries {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $levels {
            foreach variant {sized half bare} {
                lappend ${variant}_entries [list "$name, $vin V" [dict get $results $variant $name $vin pedestal_mv]]
            }
        }
    }
    lassign [worst $sized_entries] worst_label worst_value
    set sorted [lsort -real -index 1 $sized_entries]
    lassign [lindex $sorted end] high_label high_value
    lassign [lindex $sorted 0] low_label low_value
    lassign [worst $half_entries] half_label half_value
    lassign [worst $bare_entries] bare_label bare_value
    set limit 5.0
    set stretch 2.0

    # REPORT
    set lines {}
    lappend lines "<!-- Generated by sizing/pedestal.tcl from sizing/sizes.tcl (tgate_n, tgate_p) and the ngspice runs of benches/pedestal_tgate.sp under $shown_root that it lists. Do not edit. -->"
    lappend lines "# Sample switch pedestal" ""
    lappend lines "The sample switch is the tgate cell, an hv transmission gate from A to B with a narrower dummy of each type on the held side B. The dummies are clocked in antiphase (the NMOS dummy on CKB, the PMOS dummy on CK) and have drain and source on B, so the charge released by each main device when the switch opens is drawn back into the dummy channel that forms at the same time." ""
    lappend lines "| Device | Model | W/L (um) | Dummy W (um) | Main gate | Dummy gate |" "|---|---|---|---|---|---|"
    foreach {cell gate dummy_gate} {tgate_n CK CKB tgate_p CKB CK} {
        set size [dict get $table $cell]
        lappend lines "| $cell | [dict get $size model] | [dict get $size w]/[dict get $size l] | [dict get $size dummy_w] | $gate | $dummy_gate |"
    }
    lappend lines ""
    if {[dict get $switch_n dummy_w] != [dict get $switch_n w] / 2.0 || [dict get $switch_p dummy_w] != [dict get $switch_p w] / 2.0} {
        lappend lines "The dummy widths differ from half the main width, as described under Sizing below." ""
    }

    lappend lines "## Testbench" ""
    lappend lines "The testbench drives A from an ideal DC source at the input level and loads B with the slice's own cap_array (two cap_cmim units of [dict get $unit w] by [dict get $unit l] um, [format %.1f [expr {$c_array * 1e15}]] fF at the typical capacitor corner) and with the gate of the schematic column_buffer, biased by edge_left at 1 uA. CK and CKB are ideal 3.3 V pulses with 1 ns edges. CK starts to fall at 100 ns and CKB starts to rise at the same moment. The tracked level is V(B) at 95 ns and the held level is V(B) at 300 ns, 200 ns after the switch opens. The pedestal is the held level less the tracked level, with its sign." ""
    lappend lines "Each figure is one ngspice run on one thread with the gear method and a relative tolerance of 1e-6, because the pedestal is a few mV on a node at up to 2 V." ""

    lappend lines "## Pedestal" ""
    lappend lines "| Corner | Input (V) | Held (V) | Pedestal (mV) | Run folder |" "|---|---|---|---|---|"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $levels {
            set figures [dict get $results sized $name $vin]
            lappend lines [format "| %s | %s | %.4f | %+.2f | %s |" $name $vin [dict get $figures held_v] [dict get $figures pedestal_mv] [dict get $figures folder]]
        }
    }
    lappend lines ""
    set verdict [expr {abs($worst_value) <= $limit ? "meets the 5 mV limit" : "misses the 5 mV limit"}]
    set stretch_verdict [expr {abs($worst_value) <= $stretch ? "meets" : "misses"}]
    lappend lines [format "The largest magnitude is %.2f mV (%s), so the switch %s and %s the 2 mV stretch row." [expr {abs($worst_value)}] $worst_label $verdict $stretch_verdict] ""

    lappend lines "## Sizing" ""
    lappend lines "We first ran the dummies as drawn at half the main width. They over-compensate at 0.5 V, where the main NMOS sends less than half of its channel charge to B against the ideal source on A, while each dummy absorbs the whole of its own." ""
    lappend lines "| Corner | Input (V) | No dummies (mV) | Half-width dummies (mV) | Run folders |" "|---|---|---|---|---|"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $levels {
            set bare [dict get $results bare $name $vin]
            set half [dict get $results half $name $vin]
            lappend lines [format "| %s | %s | %+.2f | %+.2f | %s, %s |" $name $vin [dict get $bare pedestal_mv] [dict get $half pedestal_mv] [dict get $bare folder] [dict get $half folder]]
        }
    }
    lappend lines ""
    lappend lines [format "Without dummies the worst case is %.2f mV (%s), and with half-width dummies %.2f mV (%s)." [expr {abs($bare_value)}] $bare_label [expr {abs($half_value)}] $half_label] ""
    lappend lines "We then swept the dummy widths in scratch netlists, which this script does not repeat (0.15 to 0.3 um for the NMOS dummy, 0.15 to 0.45 um for the PMOS dummy) with the main devices kept at 0.6 um. The pedestal moves by about 50 to 105 mV per um of NMOS dummy width, most at 0.5 V, and by about -15 to -54 mV per um of PMOS dummy width, most at 2.0 V. A linear fit to these probes pointed to 0.22 um for the NMOS dummy and 0.165 um for the PMOS dummy, close to the kit's 0.15 um minimum width, and probes around that pair gave no smaller worst case. The PMOS dummy is drawn at 0.17 um, because the kit's generator draws widths on a 0.01 um grid and LVS compares the schematic with the drawn width." ""
    lappend lines [format "The remaining spread, from %+.2f mV (%s) to %+.2f mV (%s), follows the share of channel charge that reaches B. That share changes with the input level and the corner, so no single pair of dummy widths cancels it everywhere." $high_value $high_label $low_value $low_label] ""
    lappend lines "A scratch probe, also not repeated here, with the main NMOS narrowed to 0.45 um and both dummies near the minimum width reached about 2.1 to 2.4 mV, still short of the stretch row and at a higher on-resistance, so the main devices stay at 0.6 um." ""

    lappend lines "## Hand estimate" ""
    lappend lines "The pedestal is confirmed by a charge estimate, which must agree within a factor of 2. We compare it with the switch without dummies at tt and 1.25 V, where the estimate is simplest. Half of the channel charge W L Cox (VGS - VTH) of each main device goes to B, with opposite signs for the NMOS and the PMOS, and the overlap capacitance W LOV Cox of each main device couples the full 3.3 V clock swing. The sum is divided by the capacitor and the buffer input capacitance of equation (D.11) in Appendix D of \"Analog readout circuits for a filterless color CMOS image sensor\". Junction and fringe capacitances are left out." ""
    lappend lines "Cox is epsroxo times the permittivity of vacuum over toxo, both from the sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp models of the kit's hv MOS parameter file, with the toxo factor of the mos_tt section of the kit's hv corner file. LOV is the lov of the same models. VGS and VTH are those ngspice reports at the operating point of the same run, before the switch opens." ""
    lappend lines "| Quantity | NMOS | PMOS |" "|---|---|---|"
    lappend lines [format "| toxo (nm) | %.4f | %.4f |" [expr {$tox(n) * 1e9}] [expr {$tox(p) * 1e9}]]
    lappend lines [format "| Cox (fF/um2) | %.3f | %.3f |" [expr {$cox(n) * 1e3}] [expr {$cox(p) * 1e3}]]
    lappend lines [format "| LOV (nm) | %.2f | %.2f |" [expr {$lov(n) * 1e9}] [expr {$lov(p) * 1e9}]]
    lappend lines [format "| VGS (V) | %.3f | %.3f |" [dict get $probe switch_n_vgs] [dict get $probe switch_p_vgs]]
    lappend lines [format "| VTH (V) | %.3f | %.3f |" [dict get $probe switch_n_vth] [dict get $probe switch_p_vth]]
    lappend lines [format "| Channel charge (fC) | %.3f | %.3f |" [expr {$channel(n) * 1e15}] [expr {$channel(p) * 1e15}]]
    lappend lines [format "| Overlap capacitance (fF) | %.3f | %.3f |" [expr {$overlap(n) * 1e15}] [expr {$overlap(p) * 1e15}]]
    lappend lines ""
    if {$overdrive(p) == 0.0} {
        lappend lines "The PMOS is below its threshold at 1.25 V, because its body sits at VDD, so it adds overlap coupling only." ""
    }
    set agreement [expr {$ratio >= 0.5 && $ratio <= 2.0 ? "inside" : "outside"}]
    lappend lines [format "The held capacitance is %.1f fF (capacitor %.1f fF, buffer input %.1f fF). The estimate is %+.2f mV against %+.2f mV simulated (%s), a ratio of %.2f (simulated over estimate), %s the factor of 2." \
        [expr {$c_held * 1e15}] [expr {$c_array * 1e15}] [expr {$c_input * 1e15}] $estimate $simulated [dict get $probe folder] $ratio $agreement]
    lappend lines ""

    lappend lines "## Clock skew" ""
    lappend lines [format "With the sized dummies at tt and 1.25 V, and CKB rising 2 ns before CK starts to fall, the pedestal is %+.2f mV (held %.4f V, %s) against %+.2f mV with aligned clocks. The early CKB edge forms the channel of the NMOS dummy and couples through the overlaps of the main PMOS and the NMOS dummy while the main NMOS still conducts, so the source on A supplies that charge. Only the CK edge then reaches B, with the channel charge of the main NMOS and the overlap coupling of the main NMOS and the PMOS dummy." \
        [dict get $skewed pedestal_mv] [dict get $skewed held_v] [file join $shown_root $skew_folder] [dict get $results sized [dict get $tt name] 1.25 pedestal_mv]]
    if {abs([dict get $skewed pedestal_mv]) > abs($simulated)} {
        lappend lines "" [format "The skewed switch is worse than the switch without dummies (%+.2f mV), so the drivers must bound how far SMPB can lead the falling edge of SMP." $simulated]
    }

    set handle [open $out_path w]
    puts $handle [join $lines \n]
    close $handle

    set failures {}
    if {abs($worst_value) > $limit} {
        lappend failures [format "pedestal %.2f mV at %s is past the 5 mV limit" $worst_value $worst_label]
    }
    if {$agreement ne "inside"} {
        lappend failures [format "hand estimate %.2f mV and simulation %.2f mV differ by more than a factor of 2" $estimate $simulated]
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: pedestal.tcl OUT.md RUN_FOLDER"
        exit 2
    }
        set failures [coitile::pedestal::main {*}$argv]
    foreach failure $failures {puts stderr "pedestal: $failure"}
    if {[llength $failures] > 0} {exit 1}
}
