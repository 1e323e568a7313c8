package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set argv0 tapcheck.test
source [file join [file dirname $here] tools tapcheck.tcl]
set cases [file join $here cases tapcheck]

test tap-match {a tap that matches gives no finding} -body {
    compare [file join $cases layout_vdd.spice] [file join $cases schematic_vdd.spice]
} -result {}

test tap-ports {a port on another net is a finding, in both orders} -body {
    list [llength [compare [file join $cases layout_vdd.spice] [file join $cases schematic_vss.spice]]] \
        [llength [compare [file join $cases schematic_vss.spice] [file join $cases layout_vdd.spice]]]
} -result {1 1}

test tap-device {a device where none belongs is a finding} -body {
    compare [file join $cases layout_vdd.spice] [file join $cases schematic_device.spice]
} -match glob -result {*holds devices (XN)*}

test tap-missing {a missing netlist fails} -body {
    compare [file join $cases nothing.spice] [file join $cases schematic_vdd.spice]
} -returnCodes error -match glob -result {*not found}

test tap-garbled {a garbled netlist fails} -body {
    compare [file join $cases garbled.spice] [file join $cases schematic_vdd.spice]
} -returnCodes error -match glob -result {*cannot read line*}

cleanupTests
