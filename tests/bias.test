package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] sizing]
package require coitile::sizing::bias
package require coitile::netlist

set scratch [makeDirectory bias_cases]

# One op file with the given devices, each {name role vgs vth vds vdss}
proc op_file {name devices} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "some ngspice banner"
    foreach device $devices {
        lassign $device device_name role vgs vth vds vdss
        puts $handle "op $device_name $role vgs $vgs vth $vth vds $vds vdss $vdss ids 1e-06 gm 1e-05"
    }
    close $handle
    return $path
}

proc verdict {devices {vdd 3.3}} {
    set path [op_file case.txt $devices]
    return [coitile::sizing::bias::check [list [dict create label case vdd $vdd path $path]]]
}

# Overdrive is VGS - VTH: with VTH 0.5 V, 0.1617 V is 4.9% and 0.33 V is 10.0% of 3.3 V
test overdrive-4.9 {4.9% of VDD fails} -body {
    dict get [verdict {{xt source 0.6617 0.5 1.0 0.2}}] pass
} -result 0

test overdrive-5.0 {5.0% of VDD passes} -body {
    dict get [verdict {{xt source 0.665 0.5 1.0 0.2}}] pass
} -result 1

test overdrive-10.0 {10.0% of VDD passes} -body {
    dict get [verdict {{xt source 0.83 0.5 1.0 0.2}}] pass
} -result 1

test overdrive-10.1 {10.1% of VDD fails} -body {
    dict get [verdict {{xt source 0.8333 0.5 1.0 0.2}}] pass
} -result 0

test margin-49 {a VDS 49 mV above VDSAT fails} -body {
    dict get [verdict {{xa signal 0.7 0.68 0.249 0.2}}] pass
} -result 0

test margin-50 {a VDS 50 mV above VDSAT passes} -body {
    dict get [verdict {{xa signal 0.7 0.68 0.25 0.2}}] pass
} -result 1

test signal-overdrive {a signal device is not held to the overdrive window} -body {
    dict get [verdict {{xa signal 0.7 0.68 1.0 0.2}}] pass
} -result 1

# WORST DEVICE AND RUN
test worst-device-first {the least margin is found when it comes first} -body {
    lrange [dict get [verdict {{xa signal 0.7 0.68 0.30 0.2} {xb signal 0.7 0.68 0.60 0.2}}] least_margin] 2 2
} -result xa

test worst-device-second {the least margin is found when it comes second} -body {
    lrange [dict get [verdict {{xb signal 0.7 0.68 0.60 0.2} {xa signal 0.7 0.68 0.30 0.2}}] least_margin] 2 2
} -result xa

test overdrive-extremes {lowest and highest overdrive in both orders} -body {
    set one [verdict {{xt source 0.70 0.5 1.0 0.2} {xl source 0.80 0.5 1.0 0.2}}]
    set two [verdict {{xl source 0.80 0.5 1.0 0.2} {xt source 0.70 0.5 1.0 0.2}}]
    list [lindex [dict get $one lowest_overdrive] 2] [lindex [dict get $one highest_overdrive] 2] \
        [lindex [dict get $two lowest_overdrive] 2] [lindex [dict get $two highest_overdrive] 2]
} -result {xt xl xt xl}

test worst-run {the worse of two runs is named, in both orders} -body {
    set good [op_file good.txt {{xt source 0.7 0.5 1.0 0.2}}]
    set poor [op_file poor.txt {{xt source 0.7 0.5 0.3 0.2}}]
    set one [coitile::sizing::bias::check [list [dict create label good vdd 3.3 path $good] [dict create label poor vdd 3.3 path $poor]]]
    set two [coitile::sizing::bias::check [list [dict create label poor vdd 3.3 path $poor] [dict create label good vdd 3.3 path $good]]]
    list [lindex [dict get $one least_margin] 1] [lindex [dict get $two least_margin] 1]
} -result {poor poor}

# BAD INPUT
test missing-op {a missing op file fails} -body {
    coitile::sizing::bias::read_op [file join $scratch nothing_here.txt]
} -returnCodes error -match glob -result "*not found"

test empty-op {an empty op file fails} -body {
    close [open [file join $scratch empty.txt] w]
    coitile::sizing::bias::read_op [file join $scratch empty.txt]
} -returnCodes error -match glob -result "*holds no device*"

test garbled-op {a garbled op line fails} -body {
    set handle [open [file join $scratch garbled.txt] w]
    puts $handle "op xt source vgs 0.9 vth"
    close $handle
    coitile::sizing::bias::read_op [file join $scratch garbled.txt]
} -returnCodes error -match glob -result "*garbled line*"

test text-value {a value that is no number fails} -body {
    set handle [open [file join $scratch text.txt] w]
    puts $handle "op xt source vgs 0.9 vth {} vds 1 vdss 0.2 ids 1e-6 gm 1e-5"
    close $handle
    coitile::sizing::bias::read_op [file join $scratch text.txt]
} -returnCodes error -match glob -result "*not a number*"

# HAND TAIL CURRENT
proc mirror_table {tail diode {cascode {2.0 4.0}}} {
    lassign $tail tail_w tail_l
    lassign $diode diode_w diode_l
    lassign $cascode cascode_w cascode_l
    return [dict create \
        tail_source [dict create model sg13_hv_pmos w $tail_w l $tail_l nf 1] \
        bias_diode [dict create model sg13_hv_pmos w $diode_w l $diode_l nf 1] \
        cascode_mirror [dict create model sg13_hv_nmos w 2.0 l 4.0 nf 1 cascode_w $cascode_w cascode_l $cascode_l]]
}

test tail-narrower {a 2/4 tail on a 4/4 diode carries half of IBIAS} -body {
    format %.4g [coitile::sizing::bias::tail_current [mirror_table {2.0 4.0} {4.0 4.0}] 1e-6]
} -result 5e-07

test tail-wider {a 4/4 tail on a 2/4 diode carries twice IBIAS} -body {
    format %.4g [coitile::sizing::bias::tail_current [mirror_table {4.0 4.0} {2.0 4.0}] 1e-6]
} -result 2e-06

test tail-longer {the ratio takes the lengths too} -body {
    format %.4g [coitile::sizing::bias::tail_current [mirror_table {4.0 8.0} {4.0 4.0}] 1e-6]
} -result 5e-07

test tail-design {the design table gives IBIAS} -body {
    set table [coitile::netlist::read_table [file join [file dirname $here] sizing sizes.tcl]]
    format %.4g [coitile::sizing::bias::tail_current $table 1e-6]
} -result 1e-06

test tail-missing {a table without tail_source fails} -body {
    coitile::sizing::bias::tail_current [dict remove [mirror_table {2.0 4.0} {4.0 4.0}] tail_source] 1e-6
} -returnCodes error -match glob -result "*no tail_source"

test tail-garbled-width {a width that is no number fails} -body {
    set table [mirror_table {2.0 4.0} {4.0 4.0}]
    dict set table bias_diode w 4.0u
    coitile::sizing::bias::tail_current $table 1e-6
} -returnCodes error -match glob -result "*bias_diode has w '4.0u'*"

test tail-no-cascode-length {a mirror without its cascode length fails} -body {
    set table [mirror_table {2.0 4.0} {4.0 4.0}]
    dict unset table cascode_mirror cascode_l
    coitile::sizing::bias::tail_current $table 1e-6
} -returnCodes error -match glob -result "*cascode_mirror has no cascode_l"

test mirror-differs {edge mirror devices of unequal size fail} -body {
    coitile::sizing::bias::tail_current [mirror_table {4.0 4.0} {4.0 4.0} {3.0 4.0}] 1e-6
} -returnCodes error -match glob -result "edge mirror devices differ*"

test ibias-garbled {an IBIAS that is no number fails} -body {
    coitile::sizing::bias::tail_current [mirror_table {4.0 4.0} {4.0 4.0}] 1uA
} -returnCodes error -match glob -result "IBIAS is '1uA'*"

removeDirectory bias_cases
cleanupTests
