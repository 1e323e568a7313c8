package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases cycle_time]

# The tool reads saved outputs of signoff sim; each case changes one line of
# passes_to_3.log, where 2.5 ns reads 12 wrong bits and 2 ns none.
proc cycle_time {log args} {
    set status [catch {exec tclsh [file join $::root tools cycle_time.tcl] \
        --log [file join $::cases $log] {*}$args 2>@1} output]
    regexp -line {^cycle_time_ns = (\S+)$} $output -> found
    return [list $status [expr {[info exists found] ? $found : "none"}]]
}

test passes {the shortest period above the first failing one} -body {
    cycle_time passes_to_3.log
} -result {0 3}

test fewer-periods {a shorter list stops at its own shortest} -body {
    cycle_time passes_to_3.log 10 6 4
} -result {0 4}

test longest-fails {errors at the longest period fail} -body {
    cycle_time longest_fails.log
} -result {1 none}

test run-fails {a failed run fails} -body {
    cycle_time run_fails.log
} -result {1 none}

test figure-missing {a run without the error count fails} -body {
    cycle_time figure_missing.log
} -result {1 none}

test period-missing {a period with no run fails} -body {
    cycle_time period_missing.log
} -result {1 none}

test bad-period {a period that is not a number is refused} -body {
    cycle_time passes_to_3.log 10 fast
} -result {1 none}

cleanupTests
