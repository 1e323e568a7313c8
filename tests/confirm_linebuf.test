package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools confirm.tcl]
source $tool
set cases [file join $here cases confirm]
set base [file join $cases linebuf]
set limits [file join $cases limits.toml]

# HELPERS
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A run folder from the line buffer fixture. Changes map "row place" to a
# new value, or to nothing to drop the row.
proc run_with {name {changes {}}} {
    set run [makeDirectory linebuf_$name]
    file mkdir [file join $run spec]
    file copy -force [file join $::base report.json] $run
    set lines {}
    foreach line [split [read_text [file join $::base spec values.csv]] \n] {
        set fields [split $line ,]
        set key [list [lindex $fields 0] [lindex $fields 1]]
        if {[dict exists $changes $key]} {
            if {[dict get $changes $key] eq ""} continue
            lset fields 2 [dict get $changes $key]
            set line [join $fields ,]
        }
        lappend lines $line
    }
    write_text [file join $run spec values.csv] [join $lines \n]
    return $run
}

proc confirm {run} {
    coitile::confirm::compare $run "" $::limits linebuf
}

proc failures {results} {
    set failed {}
    foreach result $results {
        if {[dict get $result verdict] ne "PASS"} {
            lappend failed [list [dict get $result pair] [dict get $result corner]]
        }
    }
    return $failed
}

# AGREEMENT
test all-agree {the fixture agrees on all 9 comparisons} -body {
    set results [confirm $base]
    list [llength $results] [failures $results]
} -result {9 {}}

test hold-place {the hold margins are read at 0.9 V} -body {
    dict get [lindex [confirm $base] 0] primary
} -result 384.0

# HOLD MARGIN, 2 MV
foreach {name value verdict} {
    above_inside 385.99 {}  above_past 386.01 {{hold_margin tt}}
    below_inside 382.01 {}  below_past 381.99 {{hold_margin tt}}
} {
    test hold-$name "a loop margin of $value mV against 384.0 mV" -body {
        failures [confirm [run_with hold_$name [list {hold_margin_loop {tt vdd=0.9}} $value]]]
    } -result $verdict
}

test hold-nominal-only {a hold margin at the corner's own supply does not stand for 0.9 V} -body {
    set run [run_with hold_nominal {{hold_margin {tt vdd=0.9}} {}}]
    set handle [open [file join $run spec values.csv] a]
    puts $handle "\nhold_margin,tt,410.0,mV,layout"
    close $handle
    confirm $run
} -returnCodes error -match glob -result {*has no row hold_margin (needed at tt)}

# WRITE MARGIN, 20 MV
foreach {name value verdict} {
    above_inside 369.99 {}  above_past 370.01 {{write_margin tt}}
    below_inside 330.01 {}  below_past 329.99 {{write_margin tt}}
} {
    test write-$name "a ramp margin of $value mV against 350.0 mV" -body {
        failures [confirm [run_with write_$name [list {write_margin_ramp tt} $value]]]
    } -result $verdict
}

# READ TIME, 20% OF THE PRIMARY
# Against 0.26 ns: 0.3119 and 0.3121 are 19.96% and 20.04% above, 0.2081 and
# 0.2079 as far below
foreach {name value verdict} {
    above_inside 0.3119 {}  above_past 0.3121 {{read_time tt}}
    below_inside 0.2081 {}  below_past 0.2079 {{read_time tt}}
} {
    test read-$name "an operating-point time of $value ns against 0.26 ns" -body {
        failures [confirm [run_with read_$name [list {read_time_op tt} $value]]]
    } -result $verdict
}

test read-zero {a read time of zero fails} -body {
    confirm [run_with read_zero {{read_time ss_hot} 0}]
} -returnCodes error -result {read_time at ss_hot is 0, so no relative difference can be taken}

# ONE CORNER OFF
test first-corner-off {a disagreement at the first corner names that corner only} -body {
    failures [confirm [run_with first_corner {{write_margin_ramp tt} 300.0}]]
} -result {{write_margin tt}}

test last-corner-off {a disagreement at the last corner names that corner only} -body {
    failures [confirm [run_with last_corner {{write_margin_ramp ff_cold} 300.0}]]
} -result {{write_margin ff_cold}}

# MISSING AND GARBLED INPUTS
test row-missing {a confirming row missing at one corner fails} -body {
    confirm [run_with row_missing {{read_time_op ss_hot} {}}]
} -returnCodes error -match glob -result {*has no row read_time_op (needed at ss_hot)}

test hold-missing {a hold margin missing at 0.9 V fails} -body {
    confirm [run_with hold_missing {{hold_margin_loop {ff_cold vdd=0.9}} {}}]
} -returnCodes error -match glob -result {*has no row hold_margin_loop (needed at ff_cold)}

test value-garbled {a value that is no number fails} -body {
    confirm [run_with value_garbled {{write_margin ss_hot} 28x6}]
} -returnCodes error -match glob -result {*value '28x6' of write_margin is not a number}

test unit-wrong {a write margin in V fails} -body {
    set run [run_with unit_wrong]
    set path [file join $run spec values.csv]
    write_text $path [string map {write_margin,tt,350.0,mV write_margin,tt,0.35,V} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*gives write_margin in V, not mV*}

test values-missing {a run without values.csv fails} -body {
    set run [run_with values_missing]
    file delete [file join $run spec values.csv]
    confirm $run
} -returnCodes error -match glob -result {*values.csv not found}

test report-missing {a run without report.json fails} -body {
    set run [run_with report_missing]
    file delete [file join $run report.json]
    confirm $run
} -returnCodes error -match glob -result {*report.json not found}

test set-unknown {a configuration without pairs fails} -body {
    coitile::confirm::compare $base "" $limits strip
} -returnCodes error -result {no pairs for the configuration strip}

test slice-pairs {the slice's pairs refuse a line buffer run} -body {
    coitile::confirm::compare $base [file join $cases model.tcl] $limits
} -returnCodes error -match glob -result {*has no row settling*}

# COMMAND
test command-agrees {the command confirms the fixture} -body {
    lindex [split [exec tclsh $tool --linebuf $base $limits] \n] end
} -result {confirm: all 9 comparisons agree}

test command-disagrees {the command exits non-zero on a disagreement} -body {
    exec tclsh $tool --linebuf [run_with command_off {{read_time_op ff_cold} 0.10}] $limits
} -returnCodes error -match glob -result {*confirm: 1 of 9 comparisons disagree}

test command-usage {the line buffer form without its limits file is refused} -body {
    exec tclsh $tool --linebuf $base
} -returnCodes error -match glob -result {usage: confirm.tcl *}

cleanupTests
