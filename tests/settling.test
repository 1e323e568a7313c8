package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] sizing]
package require coitile::sizing::settling

# The ladder of tests/cases/ladder3.sp: the pixel gate (2 kohm), three
# 1 kohm segments with 1 pF each, 0.5 pF of on-gate capacitance at the
# first node, 1 pF at the column input, then the sample switch (2 kohm)
# into 2 pF.
set ladder {n 3 r_seg 1e3 c_x 1e-12 r_on 2e3 c_eqa 0.5e-12 c_y 1e-12 c_z 2e-12}

# 3 pF x (2k + 1k) + 2k x 0.5 pF + 1 pF x (2k + 3k) + 2 pF x (4k + 3k) = 29 ns
test hand-ladder {three segments against the hand sum} -body {
    format %.6g [coitile::sizing::settling::bus_tau $ladder]
} -result 2.9e-08

test spice-ladder {three segments against an ngspice transient, within 20%} -body {
    set run [makeDirectory ladder_run]
    file copy -force [file join $here cases ladder3.sp] $run
    set log [exec ngspice -b [file join $run ladder3.sp] 2>@1]
    regexp -line {^settle\s+(\S+)} $log -> simulated
    set model [coitile::sizing::settling::bus_time $ladder]
    set error [expr {abs($model - $simulated) / $simulated}]
    removeDirectory ladder_run
    expr {$error < 0.20 ? "within" : "off by [format %.0f [expr {100 * $error}]]%"}
} -result within

test slew-and-linear {buffer time is slew to slew x tau, then linear settling} -body {
    # slew 1 uA / 120 fF = 8.333 V/us, gm = 15 x 0.5 uA, tau = 120 fF / 7.5 uS = 16 ns,
    # slew x tau = 0.1333 V: (1.5 - 0.1333) V / 8.333 V/us = 164.0 ns, and
    # 16 ns x ln(0.1333 / 0.0105) = 40.66 ns
    format %.5g [coitile::sizing::settling::buffer_time 1e-6 120e-15 1.5 15]
} -result 2.0466e-07

test linear-only {a step under slew x tau settles in ln(1 / 0.007) = 4.96 time constants} -body {
    format %.4g [coitile::sizing::settling::slew_linear_time 0.1 1e6 1e-6]
} -result 4.962e-06

test slew-garbled {a slew rate that is not a number fails} -body {
    coitile::sizing::settling::slew_linear_time 1.5 fast 40e-9
} -returnCodes error -match glob -result "*slew is 'fast'*"

test slew-zero {a zero time constant fails} -body {
    coitile::sizing::settling::slew_linear_time 1.5 3e6 0
} -returnCodes error -match glob -result "*tau is '0'*"

test least-tail {the least tail current settles exactly on the budget} -body {
    set least [coitile::sizing::settling::least_tail 1e-6 20e-9 120e-15 1.5 15]
    set total [expr {20e-9 + [coitile::sizing::settling::buffer_time $least 120e-15 1.5 15]}]
    set over [expr {20e-9 + [coitile::sizing::settling::buffer_time [expr {$least * 0.99}] 120e-15 1.5 15]}]
    list [format %.4g $total] [expr {$over > 1e-6}]
} -result {1e-06 1}

test bus-over-budget {a bus slower than the budget fails} -body {
    coitile::sizing::settling::least_tail 1e-6 1.01e-6 120e-15 1.5 15
} -returnCodes error -match glob -result "*the bus alone takes*"

test largest-area-edge {the largest area sits on the budget, and 1% more misses it} -body {
    set bus {n 240 r_seg 5.3 c_x 1.7e-15 r_on 7e3 c_eqa 2.5e-15 c_y 4.2e-15 c_z 52.5e-15}
    set area [coitile::sizing::settling::largest_pair_area 1e-6 $bus 1e-6 120e-15 1.5 15 2e-6 4.97e-3 34.7e-9]
    set w [expr {$area / 2e-6}]
    set args [list $bus 1e-6 120e-15 1.5 15 2e-6 4.97e-3 34.7e-9]
    list [expr {[coitile::sizing::settling::total_time $w {*}$args] <= 1e-6}] \
        [expr {[coitile::sizing::settling::total_time [expr {$w * 1.01}] {*}$args] > 1e-6}]
} -result {1 1}

test missing-input {a bus model without a segment resistance fails} -body {
    coitile::sizing::settling::bus_tau {n 3 c_x 1e-12 r_on 2e3 c_eqa 0 c_y 0 c_z 0}
} -returnCodes error -match glob -result "*no r_seg"

test garbled-input {a bus model with text for a number fails} -body {
    coitile::sizing::settling::bus_tau {n 3 r_seg fast c_x 1e-12 r_on 2e3 c_eqa 0 c_y 0 c_z 0}
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
