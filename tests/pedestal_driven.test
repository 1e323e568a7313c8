package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory pedestal_driven_cases]

# The bench's own .control block runs on a stand-in strip whose rails and
# output are ideal sources with known skews and pedestals.
proc control_block {} {
    set handle [open [file join $::root benches pedestal_driven.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {(?s)\n(\.control\n.*\.endc)\n} $text -> block]} {
        error "benches/pedestal_driven.sp has no .control block"
    }
    return $block
}

# Each edge falls on SMP at t0 + 0.5 ns over 1 ns, and SMPB rises over 1 ns
# starting skew later, so that the threshold crossings lie exactly skew apart.
proc edge_points {t0 skew} {
    set fall [expr {$t0 + 0.5}]
    set rise [expr {$fall + $skew}]
    return [list $fall [expr {$fall + 1.0}] $rise [expr {$rise + 1.0}]]
}

proc run_case {name skews pedestals {smpb_second 1}} {
    lassign [edge_points 1500 [lindex $skews 0]] f1 f2 r1 r2
    lassign [edge_points 4100 [lindex $skews 1]] f3 f4 r3 r4
    set smp "pwl(0 3.3 ${f1}n 3.3 ${f2}n 0 2600n 0 2601n 3.3 ${f3}n 3.3 ${f4}n 0)"
    if {$smpb_second} {
        set smpb "pwl(0 0 ${r1}n 0 ${r2}n 3.3 2600n 3.3 2601n 0 ${r3}n 0 ${r4}n 3.3)"
    } else {
        set smpb "pwl(0 0 ${r1}n 0 ${r2}n 3.3 2600n 3.3 2601n 0)"
    }
    lassign $pedestals low high
    set held_low [expr {0.5 + $low / 1000.0}]
    set held_high [expr {2.0 + $high / 1000.0}]
    set out "pwl(0 0.5 1510n 0.5 1520n $held_low 2600n $held_low 2700n 2.0 4110n 2.0 4120n $held_high)"
    set deck [join [list "stand-in strip for the pedestal_driven measurement" \
        "vdd vdd 0 3.3" \
        "xstrip out stand_in" \
        ".subckt stand_in out" \
        "vsmp smp_rail 0 $smp" \
        "vsmpb smpb_rail 0 $smpb" \
        "vout out 0 $out" \
        ".ends" \
        [control_block] \
        ".end"] \n]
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

proc figure {figures key} {
    if {![dict exists $figures $key]} {return missing}
    return [format %.3f [dict get $figures $key]]
}

# SKEW
test skew-low-first {the edge nearer 0 ns is the worse one, first edge} -body {
    figure [run_case near_zero_first {0.1 0.3} {-1 1}] skew_ns
} -result 0.100

test skew-low-second {the edge nearer 0 ns is the worse one, second edge} -body {
    figure [run_case near_zero_second {0.3 0.1} {-1 1}] skew_ns
} -result 0.100

test skew-high-first {the edge nearer 0.5 ns is the worse one, first edge} -body {
    figure [run_case near_limit_first {0.45 0.2} {-1 1}] skew_ns
} -result 0.450

test skew-high-second {the edge nearer 0.5 ns is the worse one, second edge} -body {
    figure [run_case near_limit_second {0.2 0.45} {-1 1}] skew_ns
} -result 0.450

test skew-lead {a leading SMPB gives a negative skew} -body {
    set figures [run_case lead {-0.1 0.2} {-1 1}]
    list [figure $figures skew_ns] [figure $figures skew_min_ns] [figure $figures skew_max_ns]
} -result {-0.100 -0.100 0.200}

test skew-missing-edge {an SMPB that never rises at the second edge gives no skew} -body {
    figure [run_case missing_edge {0.2 0.2} {-1 1} 0] skew_ns
} -result missing

# PEDESTAL
test pedestal-low-worse {the larger magnitude is taken at 0.5 V} -body {
    figure [run_case low_worse {0.2 0.2} {-3 1}] driven_max_mv
} -result 3.000

test pedestal-high-worse {the larger magnitude is taken at 2.0 V} -body {
    figure [run_case high_worse {0.2 0.2} {1 -4}] driven_max_mv
} -result 4.000

cleanupTests
