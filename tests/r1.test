package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root sizing]
package require coitile::sizing

# Review finding R1: the margin rule on the first plan's cascoded tail and on
# the single 4/4 tail with the 2/8 load, at both ends of the input range, at
# the three binding corners and at ff, 85 C and 2.97 V.
set corners [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]]
set crossings [coitile::sizing::spice::crossings [file join $root sizing analysis.tcl]]
lappend corners [lsearch -inline -exact -index 1 $crossings ff_hot_low]
set design [lmap cell {input_pair load_mirror tail_source cascode_mirror edge_left column_buffer} {
    file join $root build schematic $cell.spice
}]
set first_plan [list [file join $root build schematic cascode_mirror.spice] [file join $here cases first_plan_buffer.spice]]

proc runs {deck netlists tag} {
    set runs {}
    foreach corner $::corners {
        foreach vin {0.5 2.0} {
            set dir [file join [temporaryDirectory] r1 $tag [dict get $corner name]_$vin]
            set log [coitile::sizing::spice::run $deck $netlists $corner [list vin $vin] $dir]
            lappend runs [dict create label "[dict get $corner name] $vin V" vdd [dict get $corner vdd] path $log]
        }
    }
    return $runs
}

test r1-cascoded-tail {the first plan's cascoded tail fails the rule} -body {
    set verdict [coitile::sizing::bias::check [runs [file join $here cases first_plan_op.sp] $first_plan first_plan]]
    dict get $verdict pass
} -result 0

test r1-single-tail {the single 4/4 tail with the 2/8 load passes the rule} -body {
    set verdict [coitile::sizing::bias::check [runs [file join $root benches buffer_op.sp] $design design]]
    list [dict get $verdict pass] [dict get $verdict violations]
} -result {1 {}}

# A second reading of one figure: at 2.0 V input the tail's VDS is VDD less
# the input and the feedback device's VSG.
test tail-vds-cross-check {the tail VDS agrees with VDD - VIN - VSG within 20 mV} -body {
    set corner [lindex $corners 0]
    set log [coitile::sizing::spice::run [file join $root benches buffer_op.sp] $design $corner {vin 2.0} \
        [file join [temporaryDirectory] r1 cross]]
    foreach device [coitile::sizing::bias::read_op $log] {
        set by_name([dict get $device name]) $device
    }
    set expected [expr {[dict get $corner vdd] - 2.0 - [dict get $by_name(xbuf.xpair.xb) vgs]}]
    set reported [dict get $by_name(xbuf.xtail.xt) vds]
    expr {abs($expected - $reported) < 0.020}
} -result 1

file delete -force [file join [temporaryDirectory] r1]
cleanupTests
