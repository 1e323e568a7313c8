package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The bitcell benches' own .control blocks, run by ngspice at tt and 1.2 V on
# the schematic cell or on stand-ins of known behaviour. Each run gets the
# kit's .spiceinit with one thread, and the models, supply and cells are put
# after the title line, where signoff would put them.
proc run_bench {name bench cells} {
    set run [makeDirectory bench_$name]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $kit [file join $run .spiceinit]
    set handle [open [file join $run .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $::root benches $bench]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [linsert $lines 1 ".lib cornerMOSlv.lib mos_tt" ".param vdd=1.2" $cells]
    set handle [open [file join $run $bench] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $run
    catch {exec env PDK=ihp-sg13g2 ngspice -b $bench 2>@1} log
    cd $here
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures key {format %.3f}} {
    if {![dict exists $figures $key]} {return missing}
    return [format $format [dict get $figures $key]]
}

# CELLS
set schematic [file join [temporaryDirectory] bitcell_8t_schematic.spice]
exec tclsh [file join $root sizing write_netlist.tcl] bitcell_8t [file join $root sizing sizes.tcl] $schematic
set handle [open $schematic]
set cell [read $handle]
close $handle

# The cell with both access gates tied to VSS, which no write can reach
set sealed [string map {"WBL WWL Q VSS" "WBL VSS Q VSS" "WBLB WWL QB VSS" "WBLB VSS QB VSS"} $cell]

# A read port of 20 kohm behind a switch on RWL, with Q and QB held by
# resistors, so that RBL falls as an RC discharge
set switched {.model rwl_switch sw vt=0.6 vh=0 ron=20k roff=1e14
.subckt bitcell_8t WWL RWL WBL WBLB RBL VDD VSS
s1 RBL VSS RWL VSS rwl_switch
rq Q VSS 1meg
rqb QB VSS 1meg
.ends}

# HOLD
proc butterfly_margin {name cells} {
    run_bench $name bitcell_hold.sp $cells
    exec tclsh [file join $::root tools snm.tcl] [file join [temporaryDirectory] bench_$name butterfly.txt]
}

test hold-methods {the butterfly and the noise-source loop agree within 2 mV on the schematic cell} -body {
    regexp {snm_mv = (\S+)} [butterfly_margin hold_schematic $cell] -> square
    set loop [dict get [run_bench loop_schematic bitcell_hold_loop.sp $cell] snm_mv]
    expr {abs($square - $loop) < 2.0 ? "agree" : "$square against $loop"}
} -result agree

test hold-no-latch {a cell without a latch is refused} -body {
    butterfly_margin hold_no_latch $switched
} -returnCodes error -match glob -result {snm: QB of the forced-Q cell goes from *so its node was not forced}

# WRITE
test write-schematic {the schematic cell writes with a margin near that of the extracted one} -body {
    set margin [figure [run_bench write_schematic bitcell_write.sp $cell] margin_mv]
    expr {$margin > 300 && $margin < 400 ? "near" : $margin}
} -result near

test write-sealed {a cell that takes no write gives a margin of 0} -body {
    figure [run_bench write_sealed bitcell_write.sp $sealed] margin_mv %.1f
} -result 0.0

test write-ramp-sealed {a cell that takes no write under the ramp gives a margin of 0} -body {
    figure [run_bench ramp_sealed bitcell_write_ramp.sp $sealed] margin_mv %.1f
} -result 0.0

# READ
# On the switched port, I = V / 20 kohm at VDD and the discharge from VDD to
# half of VDD takes R C ln 2 with C from the bench's own AC run.
test read-op-current {the operating point gives VDD over the port's resistance} -body {
    figure [run_bench read_op_switched bitcell_read_op.sp $switched] current_ua
} -result 60.000

test read-op-integral {the integral over the sweep gives R C ln 2} -body {
    set figures [run_bench read_op_integral bitcell_read_op.sp $switched]
    set expected [expr {20e3 * [dict get $figures cap_ff] * 1e-15 * log(2) * 1e9}]
    expr {abs([dict get $figures time_ns] / $expected - 1) < 0.01 ? "within 1%" : [dict get $figures time_ns]}
} -result {within 1%}

# The transient starts from RBL where the precharge device left it, above
# VDD, so its RC time is R C ln(start / half of VDD).
test read-transient {the transient of the switched port agrees with its RC discharge within 2%} -body {
    set op [run_bench read_op_reference bitcell_read_op.sp $switched]
    set read [run_bench read_switched bitcell_read.sp $switched]
    set start [dict get $read rbl_start]
    set expected [expr {20e3 * [dict get $op cap_ff] * 1e-15 * log($start / 0.6) * 1e9}]
    set time [dict get $read rbl_time_ns]
    expr {abs($time / $expected - 1) < 0.02 ? "within 2%" : "$time against $expected"}
} -result {within 2%}

cleanupTests
