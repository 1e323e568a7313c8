package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory strip_read_cases]

# The generated bench's own .control block runs on a stand-in OUT, an ideal
# source that holds a chosen level through each column's read slot. The read
# times are taken from the bench's own measurements.
set bench [file join $scratch strip_read.sp]
exec tclsh [file join $root benches strip_read.tcl] $bench
set handle [open $bench]
set text [read $handle]
close $handle
regexp {(?s)\n(\.control\n.*\.endc)\n} $text -> control
set reads {}
foreach {-> column frame at} [regexp -all -inline -line \
        {^meas tran read(\d+)_(\d) find v\(out\) at=([\d.]+)n$} $text] {
    dict set reads $column,$frame $at
}

# Column c holds 0.5 V in frame 0 when c is even and 2.0 V when c is odd, and
# the other end in frame 1, as the bench's COL sources do.
proc input {column frame} {
    return [expr {($column + $frame) % 2 == 0 ? 0.5 : 2.0}]
}

# errors: a dict of column,frame to the read's error in mV; the rest read
# their input exactly. Leaving out a slot leaves OUT without a level there.
proc run_case {name errors {drop {}}} {
    set points {}
    foreach key [lsort -command {apply {{a b} {
            expr {[dict get $::reads $a] < [dict get $::reads $b] ? -1 : 1}}}} \
            [dict keys $::reads]] {
        if {$key eq $drop} continue
        lassign [split $key ,] column frame
        set level [input $column $frame]
        if {[dict exists $errors $key]} {
            set level [expr {$level + [dict get $errors $key] / 1000.0}]
        }
        set at [dict get $::reads $key]
        lappend points [expr {$at - 100}]n $level [expr {$at + 5}]n $level
    }
    if {$drop ne ""} {
        # OUT stops short of the dropped read, and ngspice cannot find it.
        set last [expr {[dict get $::reads $drop] - 200}]
        set points [lrange $points 0 end]
        set kept {}
        foreach {t v} $points {
            if {[string trimright $t n] < $last} {lappend kept $t $v}
        }
        set points $kept
        set control [regsub {tran 5n (\d+)n} $::control "tran 5n ${last}n"]
    } else {
        set control $::control
    }
    set deck [join [list "stand-in OUT for the strip read measurement" \
        "vout out 0 pwl(0 0.5 $points)" $control ".end"] \n]
    set path [file join $::scratch $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc figures {figures args} {
    set out {}
    foreach key $args {
        if {![dict exists $figures $key]} {
            lappend out missing
        } else {
            lappend out [format %.3f [dict get $figures $key]]
        }
    }
    return $out
}

test bench-reads {the bench reads every column in both frames} -body {
    dict size $reads
} -result 32

test exact {reads equal to their inputs give no error} -body {
    figures [run_case exact {}] gain_error_pct offset_mv
} -result {0.000 0.000}

# GAIN
# A 16.5 mV difference between the frames over the 1.5 V span is 1.1%, just
# past the 1% of the strip_gain_error row.
test gain-past-limit-low {column 3 past the limit, column 9 below it} -body {
    figures [run_case gain_low {3,1 16.5 9,1 7.5}] gain_error_pct gain_column
} -result {1.100 3.000}

test gain-past-limit-high {column 9 past the limit, column 3 below it} -body {
    figures [run_case gain_high {3,1 7.5 9,1 16.5}] gain_error_pct gain_column
} -result {1.100 9.000}

test gain-sense {an error of either sign counts} -body {
    figures [run_case gain_sense {6,0 -9 6,1 6}] gain_error_pct gain_column
} -result {1.000 6.000}

# OFFSET
test offset-past-limit-first {column 0 reads 21 mV off in frame 0, column 15 less} -body {
    figures [run_case offset_first {0,0 21 0,1 21 15,0 -12 15,1 -12}] offset_mv offset_column
} -result {21.000 0.000}

test offset-past-limit-last {column 15 reads 21 mV off, column 0 less} -body {
    figures [run_case offset_last {0,0 12 0,1 12 15,0 -21 15,1 -21}] offset_mv offset_column
} -result {21.000 15.000}

test offset-frames {the worse frame of a column is taken, in either frame} -body {
    list [figures [run_case offset_frame0 {5,0 -18 5,1 -4}] offset_mv] \
        [figures [run_case offset_frame1 {5,0 -4 5,1 -18}] offset_mv]
} -result {18.000 18.000}

# MISSING INPUT
test missing-read {a run that stops before the last read gives no figure} -body {
    figures [run_case missing {} 15,1] gain_error_pct offset_mv
} -result {missing missing}

cleanupTests
