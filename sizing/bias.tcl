package require Tcl 8.6
package provide coitile::sizing::bias 1.0

namespace eval coitile::sizing::bias {
    variable fields {vgs vth vds vdss ids gm}
}

# Device lines of one .op run: "op DEVICE ROLE vgs V vth V vds V vdss V ids I"
proc coitile::sizing::bias::read_op {path} {
    variable fields
    if {![file exists $path]} {
        error "op file $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {![string match "op *" $line]} continue
        set words [lrange $line 1 end]
        if {[llength $words] != 2 + 2 * [llength $fields]} {
            error "op file $path: garbled line '$line'"
        }
        set values [lrange $words 2 end]
        set device [dict create name [lindex $words 0] role [lindex $words 1]]
        if {[dict get $device role] ni {source signal}} {
            error "op file $path: unknown role in '$line'"
        }
        foreach field $fields {
            if {![dict exists $values $field]} {
                error "op file $path: no $field in '$line'"
            }
            set value [dict get $values $field]
            if {![string is double -strict $value]} {
                error "op file $path: $field is '$value', not a number, in '$line'"
            }
            dict set device $field $value
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "op file $path holds no device operating point"
    }
    return $devices
}

# Applies the margin rule to a list of runs, each a dict {label vdd path}.
# Overdrive limits are percent of VDD, the margin is in volts.
proc coitile::sizing::bias::check {runs {low_pct 5.0} {high_pct 10.0} {margin 0.050}} {
    set tolerance 1e-9
    set violations {}
    set worst_low {}
    set worst_high {}
    set worst_margin {}
    foreach run $runs {
        set label [dict get $run label]
        set vdd [dict get $run vdd]
        foreach device [read_op [dict get $run path]] {
            set name [dict get $device name]
            set spare [expr {[dict get $device vds] - [dict get $device vdss]}]
            if {$worst_margin eq "" || $spare < [lindex $worst_margin 0]} {
                set worst_margin [list $spare $label $name]
            }
            if {$spare < $margin - $tolerance} {
                lappend violations [format "%s %s: VDS %.3f V is %.0f mV above VDSAT, under %.0f mV" \
                    $label $name [dict get $device vds] [expr {$spare * 1000}] [expr {$margin * 1000}]]
            }
            if {[dict get $device role] ne "source"} continue
            set overdrive [expr {[dict get $device vgs] - [dict get $device vth]}]
            set percent [expr {100.0 * $overdrive / $vdd}]
            if {$worst_low eq "" || $percent < [lindex $worst_low 0]} {
                set worst_low [list $percent $label $name]
            }
            if {$worst_high eq "" || $percent > [lindex $worst_high 0]} {
                set worst_high [list $percent $label $name]
            }
            if {$percent < $low_pct - $tolerance || $percent > $high_pct + $tolerance} {
                lappend violations [format "%s %s: overdrive %.3f V is %.2f%% of VDD, outside %.1f to %.1f%%" \
                    $label $name $overdrive $percent $low_pct $high_pct]
            }
        }
    }
    return [dict create pass [expr {[llength $violations] == 0}] violations $violations \
        lowest_overdrive $worst_low highest_overdrive $worst_high least_margin $worst_margin]
}

# HAND TAIL CURRENT
# IBIAS turns round in the edge cell's cascoded NMOS mirror into the bias
# diode, which tail_source copies. The mirror is 1:1 only while its mirror and
# cascode devices are equal, which the stacked rows of its layout also need.
proc coitile::sizing::bias::tail_current {table ibias} {
    if {![string is double -strict $ibias] || $ibias <= 0} {
        error "IBIAS is '$ibias', not a positive current"
    }
    foreach cell {tail_source bias_diode cascode_mirror} {
        if {![dict exists $table $cell]} {
            error "sizing table has no $cell"
        }
    }
    foreach {cell fields} {tail_source {w l} bias_diode {w l} cascode_mirror {w l cascode_w cascode_l}} {
        foreach field $fields {
            if {![dict exists $table $cell $field]} {
                error "sizing table: $cell has no $field"
            }
            set value [dict get $table $cell $field]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizing table: $cell has $field '$value', not a positive number"
            }
        }
    }
    set mirror [dict get $table cascode_mirror]
    foreach {field cascode_field} {w cascode_w l cascode_l} {
        if {[dict get $mirror $field] != [dict get $mirror $cascode_field]} {
            error "edge mirror devices differ: cascode_mirror $field [dict get $mirror $field] against $cascode_field [dict get $mirror $cascode_field], so the mirror is not 1:1"
        }
    }
    set tail [dict get $table tail_source]
    set diode [dict get $table bias_diode]
    return [expr {$ibias * ([dict get $tail w] / double([dict get $tail l])) / ([dict get $diode w] / double([dict get $diode l]))}]
}

# HOLDING RANGE
# Input range over which a rule holds, searched outward from start. The rule
# is a command prefix that takes an input level and returns 1 where it holds.
# A failing end is bisected on a grid of resolution steps from start, so the
# end returned is the last grid point that passed. The search assumes the rule
# breaks at most once on each side of start.
proc coitile::sizing::bias::holding_range {rule {low 0.5} {high 2.0} {start 1.25} {resolution 0.010}} {
    foreach {name value} [list low $low high $high start $start resolution $resolution] {
        if {![string is double -strict $value]} {
            error "holding range: $name is '$value', not a number"
        }
    }
    if {$resolution <= 0 || $low > $start || $start > $high} {
        error "holding range: needs $low <= $start <= $high and a positive resolution"
    }

    if {![holds $rule $start]} {
        return [dict create pass 0 low {} high {}]
    }
    set pass 1
    set ends {}
    foreach end [list $low $high] sign {-1 1} {
        if {[holds $rule $end]} {
            lappend ends $end
            continue
        }
        set pass 0
        set count [expr {int(round(abs($end - $start) / $resolution))}]
        lappend ends [last_holding $rule $start [expr {$sign * $resolution}] $count]
    }
    return [dict create pass $pass low [lindex $ends 0] high [lindex $ends 1]]
}

# Bisection between grid step 0 (holds) and step count (fails)
proc coitile::sizing::bias::last_holding {rule start step count} {
    set good 0
    set bad $count
    set rounds [expr {$count > 1 ? int(ceil(log($count) / log(2))) : 0}]
    for {set round 0} {$round < $rounds && $bad - $good > 1} {incr round} {
        set middle [expr {($good + $bad) / 2}]
        if {[holds $rule [format %.6g [expr {$start + $middle * $step}]]]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    return [format %.6g [expr {$start + $good * $step}]]
}

proc coitile::sizing::bias::holds {rule vin} {
    set result [uplevel #0 [linsert $rule end $vin]]
    if {![string is boolean -strict $result]} {
        error "rule at $vin V gave '$result', not a pass or a fail"
    }
    return [expr {$result ? 1 : 0}]
}
