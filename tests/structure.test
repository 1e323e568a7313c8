package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set built [file join $root build gds]
set work [file join $root build tests structure]
file delete -force $work
file mkdir $work

# Runs the check and returns its exit code and the sorted "cell check" of
# every FAIL line. A script that cannot start raises an error instead.
proc structure {folder args} {
    set status 0
    if {[catch {exec $::python [file join $::root tools structure.py] $folder {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {return -options $options $output}
        set status $code
    }
    set ::output $output
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^FAIL (\S+) ([^:]+):} $line -> cell check]} {lappend failed "$cell $check"}
    }
    return [list $status [lsort -unique $failed]]
}

proc plant {case args} {
    set folder [file join $::work $case]
    file mkdir $folder
    exec $::python [file join $::root tests plant.py] {*}$args 2>@1
    return $folder
}

proc planted {case fault args} {
    set folder [file join $::work $case]
    file mkdir $folder
    exec $::python [file join $::root tests plant.py] [file join $::built input_pair.gds] \
        [file join $folder input_pair.gds] input_pair $fault {*}$args 2>@1
    return $folder
}

# INPUT PAIR
test clean-input-pair {the built input pair passes every check} -body {
    list {*}[structure $built input_pair] [regexp {STRUCTURE PASS} $output]
} -result {0 {} 1}

test ring-gap {a gap in the ring's diffusion and Metal1 fails the ring} -body {
    structure [planted ring_gap ring-gap] input_pair
} -result {1 {{input_pair guard ring}}}

test ring-contacts {a ring side without contacts fails the ring} -body {
    list {*}[structure [planted ring_contacts ring-contacts] input_pair] \
        [regexp {no Metal1-covered contacts on its left side} $output]
} -result {1 {{input_pair guard ring}} 1}

test dummy-removed {a missing dummy gate fails the dummy check} -body {
    list {*}[structure [planted dummy dummy] input_pair] [regexp {3 dummy gates on CS} $output]
} -result {1 {{input_pair dummy}} 1}

test device-a-wide {one unit of device A 10% wider fails the pair} -body {
    list {*}[structure [planted wide_a widen left 0.1] input_pair] \
        [regexp {W differs, INP 8.200 um, INN 8.000 um} $output]
} -result {1 {{input_pair pair}} 1}

test device-b-wide {one unit of device B 10% wider fails the pair} -body {
    list {*}[structure [planted wide_b widen right 0.1] input_pair] \
        [regexp {W differs, INP 8.000 um, INN 8.200 um} $output]
} -result {1 {{input_pair pair}} 1}

test device-a-grid {one unit of device A wider by one 5 nm grid step fails the pair} -body {
    structure [planted wide_grid widen left 0.0025] input_pair
} -result {1 {{input_pair pair}}}

# CAPACITOR ARRAY
# The planted array comes from the built cell when there is one, otherwise
# from a synthetic cell that holds nothing but the MIM units.
proc cap_array {case units} {
    set folder [file join $::work $case]
    set target [file join $folder cap_array.gds]
    set source [file join $::built cap_array.gds]
    if {![file exists $source]} {
        return [plant $case --synthetic $target cap_array $units]
    }
    if {$units == 2} {
        file mkdir $folder
        file copy -force $source $target
        return $folder
    }
    return [plant $case $source $target cap_array drop-mim]
}

test cap-array-two {an array of two units passes} -body {
    structure [cap_array cap_two 2] cap_array
} -result {0 {}}

test cap-array-one {an array with one unit dropped fails the capacitor check} -body {
    list {*}[structure [cap_array cap_one 1] cap_array] [regexp {1 MIM unit, expected 2} $output]
} -result {1 {{cap_array capacitor}} 1}

test cap-array-three {a synthetic array of three units fails the capacitor check} -body {
    structure [plant cap_three --synthetic [file join $work cap_three cap_array.gds] cap_array 3] cap_array
} -result {1 {{cap_array capacitor}}}

# INPUTS
# SLICE WELLS
proc slice_gap {case gap} {
    set folder [file join $::work $case]
    file mkdir $folder
    exec $::python [file join $::root tests plant.py] [file join $::built column_slice.gds] \
        [file join $folder column_slice.gds] column_slice well-gap $gap 2>@1
    return $folder
}

test clean-slice {the built slice passes the well check} -body {
    structure $built column_slice
} -result {0 {}}

test well-gap-1.79 {wells on CS and VDD 1.79 um apart fail} -body {
    structure [slice_gap gap179 1.79] column_slice
} -result {1 {{column_slice wells}}}

test well-gap-1.80 {wells on CS and VDD 1.80 um apart pass} -body {
    structure [slice_gap gap180 1.80] column_slice
} -result {0 {}}

test well-gap-0.9 {the well spacing fault of the floor plan fails} -body {
    structure [slice_gap gap090 0.9] column_slice
} -result {1 {{column_slice wells}}}

test missing-gds {a missing GDS fails and names the file} -body {
    file mkdir [file join $work missing]
    list {*}[structure [file join $work missing] input_pair] [regexp {missing/input_pair.gds is missing} $output]
} -result {1 {{input_pair gds}} 1}

test garbled-gds {a text file named .gds fails and names the file} -body {
    file mkdir [file join $work garbled]
    set handle [open [file join $work garbled input_pair.gds] w]
    puts $handle "input_pair is drawn in Magic"
    close $handle
    list {*}[structure [file join $work garbled] input_pair] [regexp {garbled/input_pair.gds is unreadable} $output]
} -result {1 {{input_pair gds}} 1}

test wrong-top-cell {a GDS without the expected top cell fails} -body {
    file mkdir [file join $work renamed]
    file copy -force [file join $built input_pair.gds] [file join $work renamed load_mirror.gds]
    structure [file join $work renamed] load_mirror
} -result {1 {{load_mirror top cell}}}

test unbuilt-cells {without a cell list every listed cell is checked and an unbuilt one fails} -body {
    file mkdir [file join $work only_pair]
    file copy -force [file join $built input_pair.gds] [file join $work only_pair input_pair.gds]
    structure [file join $work only_pair]
} -result {1 {{cap_array gds} {column_slice gds} {column_strip16 gds} {load_mirror gds}}}

test unlisted-cell {a cell with no listed checks fails} -body {
    structure $built tgate
} -result {1 {{tgate table}}}

file delete -force $work
cleanupTests
