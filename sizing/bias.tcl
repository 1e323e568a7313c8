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
