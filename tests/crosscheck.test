package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root sizing]
package require coitile::sizing
package require coitile::netlist

# Second simulations of two figures of doc/sizing.md at tt, each by another
# method than the report's: the switch on-resistance from an RC time constant
# instead of an operating point, and the segment load from the charge of a
# slow ramp instead of an ac current.
set corner [lindex [coitile::sizing::spice::corners [file join $root signoff slice.limits.toml]] 0]
set table [coitile::netlist::read_table [file join $root sizing sizes.tcl]]
set n [dict get $table sample_switch_n]
set p [dict get $table sample_switch_p]
set switch [list n_width [dict get $n w]u n_length [dict get $n l]u p_width [dict get $p w]u p_length [dict get $p l]u vin 1.25]
set work [file join [temporaryDirectory] crosscheck]

proc figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in $log"
    }
    return $value
}

test ron-two-ways {on-resistance by operating point and by time constant within 10%} -body {
    set op [figure [coitile::sizing::spice::run [file join $root benches switch_ron.sp] {} $corner $switch \
        [file join $work ron_op]] ron]
    set tran [figure [coitile::sizing::spice::run [file join $here cases switch_ron_tran.sp] {} $corner $switch \
        [file join $work ron_tran]] ron_tran]
    expr {abs($op - $tran) / $op < 0.10 ? "agree" : "op $op, transient $tran"}
} -result agree

test segment-two-ways {segment load by ac current and by ramp charge within 10%} -body {
    set netlist [file join $root build extracted bus_segment.spice]
    set ac [figure [coitile::sizing::spice::run [file join $root benches segment_load.sp] [list $netlist] $corner {vin 1.25} \
        [file join $work segment_ac]] segment_load]
    set ramp [figure [coitile::sizing::spice::run [file join $here cases segment_load_tran.sp] [list $netlist] $corner {vin 1.25} \
        [file join $work segment_ramp]] segment_load_tran]
    expr {abs($ac - $ramp) / $ac < 0.10 ? "agree" : "ac $ac, ramp $ramp"}
} -result agree

file delete -force $work
cleanupTests
