# Usage: tclsh tools/confirm.tcl RUN_FOLDER MODEL_FILE LIMITS_FILE, or --linebuf RUN_FOLDER LIMITS_FILE
package require Tcl 8.6
package require json
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizing]
package require coitile::sizing::spice
package require coitile::sizing::settling

namespace eval coitile::confirm {
    variable step 1.5   ;# V, the settling bench's pixel step
    variable sampled tt ;# the only corner with mismatch samples

    # PAIRS
    # name, unit, corners, tolerance, signoff figure, confirming figure.
    # Corners are all, one corner, or samples (every mismatch sample at the
    # sampled corner). A factor tolerance bounds the ratio both ways.
    # The held sample at 0.5 V rises by 1.5 V x coupling when COL steps up
    # after sampling and the one at 2.0 V falls by as much, so coupling takes
    # 2 x coupling off the gain, which is 200 x coupling in %.
    # The offset sample is held at 1.25 V and COL then rises by 0.75 V, which
    # adds 750 x coupling in mV to the track offset and the pedestal.
    variable pairs {
        settling           ns       all     relative 0.20 {[row settling ns]}
            {[slew_linear_ns [row settling_slew V/us] [row settling_linear ns]]}
        supply_current     uA       all     relative 0.05 {[row supply_current uA]} {[row supply_current_held uA]}
        tail_current       uA       all     relative 0.10 {[row tail_current uA]} {[model tail_ua]}
        gain_error         %        all     absolute 0.1  {[row gain_error %]}
            {abs([row gain_error_track %] + [row pedestal_slope %] - 200.0 * [row coupling V/V])}
        settling_model     ns       tt      relative 0.20 {[row settling ns]} {[model settling_ns tt]}
        offset_each_sample mV       samples absolute 1.0  {[sample offset_sample mV]}
            {[sample offset_track mV] + [row pedestal_mid mV] + 750.0 * [row coupling V/V]}
        noise_confirm      {uV rms} all     relative 0.10 {[row noise_static {uV rms}]} {[row noise_random {uV rms}]}
        noise_repeat       {uV rms} tt      relative 1e-6 {[row noise {uV rms}]} {[row noise_repeat {uV rms}]}
        droop              mV       all     factor   2.0  {[row droop mV]} {[row droop_hold mV]}
    }

    # LINE BUFFER PAIRS
    # Both hold margins come from DC sweeps in 1 mV steps. The write pulse
    # counts a level that ends the 5 ns with Q below half of VDD, the ramp the
    # level at which Q falls through QB, and the latch's own delay lies between
    # them. The read transient starts its time while RWL still rises and RBL
    # stands above VDD after the precharge device turns off, which the
    # operating points leave out.
    variable linebuf_pairs {
        hold_margin        mV       all     absolute 2.0  {[row_at hold_margin mV vdd=0.9]}
            {[row_at hold_margin_loop mV vdd=0.9]}
        write_margin       mV       all     absolute 20.0 {[row write_margin mV]} {[row write_margin_ramp mV]}
        read_time          ns       all     relative 0.20 {[row read_time ns]} {[row read_time_op ns]}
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

# Fields as Python's csv module writes them, quoted where they hold a comma
# or a quote. Anything else is refused rather than guessed at.
proc coitile::confirm::fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest - quoted end rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest - plain end rest]} {
            lappend fields $plain
        } else {
            error "unbalanced quotes"
        }
        if {$end eq ""} {return $fields}
    }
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
        if {[catch {fields $line} fields]} {
            error "$path line $number has $fields: '$line'"
        }
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value unit
        if {![number $value]} {
            error "$path line $number: value '$value' of $row is not a number"
        }
        # A statistic such as "tt, 3sigma of 40 samples" stands for two values
        # under one place, and no pair reads it.
        if {[string first , $where] >= 0} continue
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

proc coitile::confirm::lookup {context name where unit} {
    dict with context {}
    if {![dict exists $values $name $where]} {error "$values_path has no row $name"}
    lassign [dict get $values $name $where] value given
    if {$given ne $unit} {error "$values_path gives $name in $given, not $unit"}
    return $value
}

proc coitile::confirm::row {name unit} {
    upvar 1 context context
    return [lookup $context $name [dict get $context corner] $unit]
}

# A row run at a setting of its own, such as vdd=0.9
proc coitile::confirm::row_at {name unit setting} {
    upvar 1 context context
    return [lookup $context $name "[dict get $context corner] $setting" $unit]
}

proc coitile::confirm::sample {name unit} {
    upvar 1 context context
    return [lookup $context $name "[dict get $context corner] sample [dict get $context sample]" $unit]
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
# The places a pair is compared at, as label and context. The sample rows
# of a pair give its seeds, and a seed missing from one of them is caught
# with the other gaps.
proc coitile::confirm::places {name at formulas corners contexts limits} {
    variable sampled
    if {$at eq "all"} {
        return [concat {*}[lmap corner $corners {list $corner [dict get $contexts $corner]}]]
    }
    set corner [expr {$at eq "samples" ? $sampled : $at}]
    if {$corner ni $corners} {error "$name is confirmed at $corner, which $limits does not list"}
    set context [dict get $contexts $corner]
    if {$at ne "samples"} {return [list $corner $context]}

    set values [dict get $context values]
    set path [dict get $context values_path]
    set rows {}
    foreach {- row} [regexp -all -inline {\[sample (\S+)} $formulas] {dict set rows $row {}}
    set prefix "$corner sample "
    set seeds {}
    foreach row [dict keys $rows] {
        if {![dict exists $values $row]} continue
        foreach where [dict keys [dict get $values $row]] {
            set seed [string range $where [string length $prefix] end]
            if {[string first $prefix $where] != 0 || ![regexp {^[0-9]+$} $seed]} {
                error "$path gives $row at '$where', which is no sample at $corner"
            }
            dict set seeds $seed {}
        }
    }
    if {[dict size $seeds] == 0} {
        error "$path has no sample of [join [dict keys $rows] { or }] at $corner"
    }
    set found {}
    foreach seed [lsort -dictionary [dict keys $seeds]] {
        lappend found $prefix$seed [dict replace $context sample $seed]
    }
    return $found
}

# A pair set without a model, such as the line buffer's, is given an empty
# model path.
proc coitile::confirm::compare {run model_path limits {set slice}} {
    switch -- $set {
        slice {variable pairs}
        linebuf {variable linebuf_pairs; set pairs $linebuf_pairs}
        default {error "no pairs for the configuration $set"}
    }
    read_report [file join $run report.json]
    set values_path [file join $run spec values.csv]
    set values [read_values $values_path]
    set model [expr {$model_path eq "" ? {} : [read_model $model_path]}]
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
    set plan {}
    set missing {}
    foreach {name unit at kind tolerance primary confirm} $pairs {
        if {[catch {places $name $at "$primary $confirm" $corners $contexts $limits} found]} {
            lappend problems $found
            continue
        }
        dict set plan $name $found
        foreach {label context} $found {
            foreach {- call} [regexp -all -inline {\[((?:row|row_at|sample|model) [^\]]*)\]} "$primary $confirm"] {
                if {[catch {evaluate "\[$call\]" $context} message]} {
                    set where [expr {[string match "sample *" $call] ? $label : [dict get $context corner]}]
                    if {![dict exists $missing $message] || $where ni [dict get $missing $message]} {
                        dict lappend missing $message $where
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
        foreach {label context} [dict get $plan $name] {
            if {[catch {
                set first [evaluate $primary $context]
                set second [evaluate $confirm $context]
            } message]} {
                error "$name at $label: $message"
            }
            switch -- $kind {
                absolute {
                    set difference [expr {abs($first - $second)}]
                }
                relative {
                    if {$first == 0} {error "$name at $label is 0, so no relative difference can be taken"}
                    set difference [expr {abs($first - $second) / abs(double($first))}]
                }
                factor {
                    if {$first <= 0 || $second <= 0} {
                        error "$name at $label is $first against $second, so no factor can be taken"
                    }
                    set difference [expr {max(double($second) / $first, double($first) / $second)}]
                }
                default {
                    error "$name has the tolerance kind $kind, not absolute, relative or factor"
                }
            }
            set result [dict create pair $name corner $label unit $unit \
                primary $first confirm $second kind $kind tolerance $tolerance \
                difference $difference verdict [expr {$difference <= $tolerance ? "PASS" : "FAIL"}]]
            if {[dict exists $context sample]} {dict set result sample [dict get $context sample]}
            lappend results $result
        }
    }
    return $results
}

# REPORT
proc coitile::confirm::line {result} {
    dict with result {}
    set digits 6
    switch -- $kind {
        relative {
            set spread [format %.3g%% [expr {100.0 * $difference}]]
            set allowed [format %g%% [expr {100.0 * $tolerance}]]
            set digits [expr {max(6, int(ceil(-log10($tolerance))) + 2)}]
        }
        factor {
            set spread [format x%.3g $difference]
            set allowed [format x%g $tolerance]
        }
        default {
            set points [expr {$unit eq "%" ? "pp" : $unit}]
            set spread [format "%.3g %s" $difference $points]
            set allowed [format "%g %s" $tolerance $points]
        }
    }
    return [format "%-18s %-12s %10.*g %-6s against %10.*g %-6s  difference %-9s tolerance %-8s %s" \
        $pair $corner $digits $primary $unit $digits $confirm $unit $spread $allowed $verdict]
}

# A pair over samples shows only its disagreeing samples and its worst one,
# so the 40 samples of a run do not bury the other pairs.
proc coitile::confirm::lines {results} {
    set worst {}
    set counts {}
    foreach result $results {
        if {![dict exists $result sample]} continue
        set pair [dict get $result pair]
        dict incr counts $pair
        if {![dict exists $worst $pair] || [dict get $result difference] > [dict get $worst $pair difference]} {
            dict set worst $pair $result
        }
    }

    set lines {}
    foreach result $results {
        set pair [dict get $result pair]
        if {![dict exists $result sample]} {
            lappend lines [line $result]
        } elseif {[dict get $result corner] eq [dict get $worst $pair corner]} {
            lappend lines "[line $result]  worst of [dict get $counts $pair] samples"
        } elseif {[dict get $result verdict] ne "PASS"} {
            lappend lines [line $result]
        }
    }
    return $lines
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--linebuf" && [llength $argv] == 3} {
        set arguments [list [lindex $argv 1] "" [lindex $argv 2] linebuf]
    } elseif {[llength $argv] == 3 && [string index [lindex $argv 0] 0] ne "-"} {
        set arguments $argv
    } else {
        puts stderr "usage: confirm.tcl RUN_FOLDER MODEL_FILE LIMITS_FILE, or --linebuf RUN_FOLDER LIMITS_FILE"
        exit 2
    }
    if {[catch {coitile::confirm::compare {*}$arguments} results]} {
        foreach message [split $results \n] {puts stderr "confirm: $message"}
        exit 1
    }
    foreach text [coitile::confirm::lines $results] {puts $text}
    set failed 0
    foreach result $results {
        if {[dict get $result verdict] ne "PASS"} {incr failed}
    }
    if {$failed > 0} {
        puts stderr "confirm: $failed of [llength $results] comparisons disagree"
        exit 1
    }
    puts "confirm: all [llength $results] comparisons agree"
}
