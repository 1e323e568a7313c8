# Usage: tclsh tools/confirm.tcl RUN_FOLDER MODEL_FILE LIMITS_FILE
package require Tcl 8.6
package require json
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizing]
package require coitile::sizing::spice
package require coitile::sizing::settling

namespace eval coitile::confirm {
    variable step 1.5   ;# V, the settling bench's pixel step

    # PAIRS
    # name, unit, corners, tolerance, signoff figure, confirming figure.
    # The held sample at 0.5 V rises by 1.5 V x coupling when COL steps up
    # after sampling and the one at 2.0 V falls by as much, so coupling takes
    # 2 x coupling off the gain, which is 200 x coupling in %.
    variable pairs {
        settling       ns all relative 0.20 {[row settling ns]}
            {[slew_linear_ns [row settling_slew V/us] [row settling_linear ns]]}
        supply_current uA all relative 0.05 {[row supply_current uA]} {[row supply_current_held uA]}
        tail_current   uA all relative 0.10 {[row tail_current uA]} {[model tail_ua]}
        gain_error     %  all absolute 0.1  {[row gain_error %]}
            {abs([row gain_error_track %] + [row pedestal_slope %] - 200.0 * [row coupling V/V])}
        settling_model ns tt  relative 0.20 {[row settling ns]} {[model settling_ns tt]}
    }
}

# READERS
proc coitile::confirm::slurp {path} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc coitile::confirm::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# json2dict stops after the first value and ignores what follows, so
# validate catches trailing text and many-json2dict a second value.
proc coitile::confirm::read_report {path} {
    set text [slurp $path]
    if {![json::validate $text] || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "$path is not JSON"
    }
    set data [lindex $values 0]
    if {[catch {dict exists $data checks spec} found] || !$found} {
        error "$path has no checks.spec"
    }
    return $data
}

proc coitile::confirm::read_values {path} {
    set lines [split [slurp $path] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value unit
        if {![number $value]} {
            error "$path line $number: value '$value' of $row is not a number"
        }
        if {[dict exists $values $row $where]} {
            error "$path line $number repeats $row at $where"
        }
        dict set values $row $where [list $value $unit]
    }
    return $values
}

proc coitile::confirm::read_model {path} {
    set model [string trim [slurp $path]]
    if {[catch {dict size $model}]} {error "$path is not a Tcl dict"}
    return $model
}

# FIGURES
# A formula reads its inputs through row and model, which find the data in
# the caller's context and fail with the name of what is missing.
proc coitile::confirm::evaluate {formula context} {
    return [expr $formula]
}

proc coitile::confirm::row {name unit} {
    upvar 1 context context
    dict with context {}
    if {![dict exists $values $name $corner]} {error "$values_path has no row $name"}
    lassign [dict get $values $name $corner] value given
    if {$given ne $unit} {error "$values_path gives $name in $given, not $unit"}
    return $value
}

proc coitile::confirm::model {args} {
    upvar 1 context context
    dict with context {}
    if {![dict exists $model {*}$args]} {error "$model_path has no [join $args]"}
    set value [dict get $model {*}$args]
    if {![number $value]} {error "$model_path gives [join $args] as '$value', not a number"}
    return $value
}

proc coitile::confirm::slew_linear_ns {slew tau} {
    variable step
    return [expr {1e9 * [coitile::sizing::settling::slew_linear_time $step [expr {$slew * 1e6}] [expr {$tau * 1e-9}]]}]
}

# COMPARISON
proc coitile::confirm::compare {run model_path limits} {
    variable pairs
    read_report [file join $run report.json]
    set values_path [file join $run spec values.csv]
    set values [read_values $values_path]
    set model [read_model $model_path]
    set corners [lmap corner [coitile::sizing::spice::corners $limits] {
        if {![dict exists $corner name]} {error "$limits has a corner without a name"}
        dict get $corner name
    }]

    set contexts {}
    foreach corner $corners {
        dict set contexts $corner [dict create values $values values_path $values_path \
            model $model model_path $model_path corner $corner]
    }

    # Inputs present
    set problems {}
    foreach corner $corners {
        set found 0
        dict for {row at} $values {
            if {[dict exists $at $corner]} {set found 1}
        }
        if {!$found} {lappend problems "$values_path has nothing at corner $corner"}
    }
    set missing {}
    foreach {name unit at kind tolerance primary confirm} $pairs {
        if {$at eq "all"} {
            set at $corners
        } elseif {$at ni $corners} {
            lappend problems "$name is confirmed at $at, which $limits does not list"
            continue
        }
        foreach corner $at {
            foreach {- call} [regexp -all -inline {\[((?:row|model) [^\]]*)\]} "$primary $confirm"] {
                if {[catch {evaluate "\[$call\]" [dict get $contexts $corner]} message]} {
                    if {![dict exists $missing $message] || $corner ni [dict get $missing $message]} {
                        dict lappend missing $message $corner
                    }
                }
            }
        }
    }
    dict for {message at} $missing {
        lappend problems "$message (needed at [join $at {, }])"
    }
    if {[llength $problems] > 0} {error [join $problems \n]}

    # Pairs
    set results {}
    foreach {name unit at kind tolerance primary confirm} $pairs {
        foreach corner [expr {$at eq "all" ? $corners : [list $at]}] {
            set context [dict get $contexts $corner]
            if {[catch {
                set first [evaluate $primary $context]
                set second [evaluate $confirm $context]
            } message]} {
                error "$name at $corner: $message"
            }
            set difference [expr {abs($first - $second)}]
            if {$kind eq "relative"} {
                if {$first == 0} {error "$name at $corner is 0, so no relative difference can be taken"}
                set difference [expr {$difference / abs($first)}]
            }
            lappend results [dict create pair $name corner $corner unit $unit \
                primary $first confirm $second kind $kind tolerance $tolerance \
                difference $difference verdict [expr {$difference <= $tolerance ? "PASS" : "FAIL"}]]
        }
    }
    return $results
}

proc coitile::confirm::line {result} {
    dict with result {}
    if {$kind eq "relative"} {
        set spread [format %.3g%% [expr {100.0 * $difference}]]
        set allowed [format %g%% [expr {100.0 * $tolerance}]]
    } else {
        set points [expr {$unit eq "%" ? "pp" : $unit}]
        set spread [format "%.3g %s" $difference $points]
        set allowed [format "%g %s" $tolerance $points]
    }
    return [format "%-15s %-8s %10.6g %-2s against %10.6g %-2s  difference %-9s tolerance %-6s %s" \
        $pair $corner $primary $unit $confirm $unit $spread $allowed $verdict]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: confirm.tcl RUN_FOLDER MODEL_FILE LIMITS_FILE"
        exit 2
    }
    if {[catch {coitile::confirm::compare {*}$argv} results]} {
        foreach message [split $results \n] {puts stderr "confirm: $message"}
        exit 1
    }
    set failed 0
    foreach result $results {
        puts [coitile::confirm::line $result]
        if {[dict get $result verdict] ne "PASS"} {incr failed}
    }
    if {$failed > 0} {
        puts stderr "confirm: $failed of [llength $results] pairs disagree"
        exit 1
    }
    puts "confirm: all [llength $results] pairs agree"
}
