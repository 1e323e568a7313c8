package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set argv0 footprint.test
source [file join [file dirname $here] tools footprint.tcl]
set cases [file join $here cases footprint]

# tile.mag spans 0 to 12 um in x (a use placed at 5 um, 7 um wide) and 0 to
# 15 um in y, so 12 um wide and 180 um2, with the checkpaint left out.
test tile-box {the tile's box comes from its paint and its use} -body {
    mag_box [file join $cases tile.mag]
} -result {0.0 0.0 12.0 15.0}

test exact {an exact report agrees} -body {
    compare [file join $cases tile.mag] [file join $cases exact.json] tile
} -result {}

test width-over {a width 0.01 um wider in the report fails} -body {
    compare [file join $cases tile.mag] [file join $cases wide.json] tile
} -match glob -result {*width_um is 12.01*}

test area-over {an area 0.01 um2 larger in the report fails} -body {
    compare [file join $cases tile.mag] [file join $cases large.json] tile
} -match glob -result {*area_um2 is 180.01*}

test both-under {figures smaller in the report fail too} -body {
    llength [compare [file join $cases tile.mag] [file join $cases small.json] tile]
} -result 2

test missing-report {a missing report fails} -body {
    compare [file join $cases tile.mag] [file join $cases none.json] tile
} -returnCodes error -match glob -result {*not found}

test no-figure {a report without the width fails} -body {
    compare [file join $cases tile.mag] [file join $cases no_width.json] tile
} -returnCodes error -match glob -result {*has no figure tile.width_um}

test garbled-report {a garbled report fails} -body {
    compare [file join $cases tile.mag] [file join $cases garbled.json] tile
} -returnCodes error -match glob -result {*not JSON}

test spec-width {a width read from the spec item text agrees} -body {
    compare [file join $cases tile.mag] [file join $cases spec_width.json] tile
} -result {}

test spec-width-over {a wider width in the spec item text fails} -body {
    compare [file join $cases tile.mag] [file join $cases spec_wide.json] tile
} -match glob -result {*width_um is 12.5*}

test spec-width-garbled {a spec item without its figure fails} -body {
    compare [file join $cases tile.mag] [file join $cases spec_garbled.json] tile
} -returnCodes error -match glob -result {*spec item width reads*}

test missing-mag {a missing layout fails} -body {
    mag_box [file join $cases none.mag]
} -returnCodes error -match glob -result {*not found}

cleanupTests
