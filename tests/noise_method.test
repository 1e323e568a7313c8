package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The charge probe and analyses of benches/noise_method.inc, run by ngspice
# on a stand-in column without the kit
set scratch [makeDirectory noise_method_cases]
file copy -force [file join $root benches noise_method.inc] $scratch

proc run_fake {offset direction} {
    set template [read [set handle [open [file join $::here cases noise_method fake.sp]]]][close $handle]
    set deck [string map [list "offset=0 direction=1" "offset=$offset direction=$direction"] $template]
    set path [file join $::scratch fake.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {return missing}
    return [format %.4g $value]
}

test worst-low {the worst input is 0.5 V when the noise falls with the input} -body {
    figure [run_fake 0 1] input_v
} -result 0.5

test worst-high {the worst input is 2.0 V when the noise rises with the input} -body {
    figure [run_fake 0 -1] input_v
} -result 2

test shift-inside {a held node 9.5 mV off its level keeps the figures} -body {
    set log [run_fake 9.5m 1]
    list [figure $log total_uv] [string match "*noise run void*" $log]
} -match glob -result {[1-9]* 0}

test shift-past {a held node 10.5 mV off its level voids the run} -body {
    set log [run_fake 10.5m 1]
    list [figure $log total_uv] [string match "*noise run void*" $log]
} -result {missing 1}

test shift-past-below {a held node 10.5 mV above its level voids the run as well} -body {
    set log [run_fake -10.5m 1]
    list [figure $log total_uv] [string match "*noise run void*" $log]
} -result {missing 1}

test missing-probe {a column without the charge probe's source fails} -body {
    set template [read [set handle [open [file join $::here cases noise_method fake.sp]]]][close $handle]
    set path [file join $::scratch broken.sp]
    set handle [open $path w]
    puts $handle [string map {"vcol colsrc 0 dc 1.25 ac 1" ""} $template]
    close $handle
    catch {exec ngspice -b $path 2>@1} log
    figure $log total_uv
} -result missing

# SAMPLED SHARE
# The stand-in's held node is 50 fF behind 10 kohm to an ideal COL, so the
# sampled share is kT/C of 50 fF over the 10 kHz capacitance that iheld sees,
# which is the 10 kohm alone: a hand figure of the method's own arithmetic.
test sampled-hand {the sampled share is sqrt(kTC) over the held capacitance that the bench reads} -body {
    set log [run_fake 0 1]
    set charge [expr {sqrt(1.380649e-23 * 300.15 * 50e-15)}]
    set hold [expr {1.0 / (2 * acos(-1) * 10e3 * 10e3)}]
    set expected [expr {$charge / $hold * 1e6}]
    expr {abs([figure $log sampled_uv] / $expected - 1.0) < 0.01}
} -result 1

cleanupTests
