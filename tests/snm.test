package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools snm.tcl]
source $tool

# HELPERS
# A butterfly of two step inverters at 0.9 V on a 1 mV grid, each switching
# within one step at its own threshold: the forced-Q cell's QB falls at
# q_threshold and the forced-QB cell's Q at qb_threshold.
proc step {level threshold} {
    if {$level < $threshold} {return 0.9}
    if {$level >= $threshold + 0.001} {return 0.0}
    return [expr {0.9 * ($threshold + 0.001 - $level) / 0.001}]
}

proc butterfly {q_threshold qb_threshold} {
    set rows {}
    for {set i 0} {$i <= 900} {incr i} {
        set level [expr {$i / 1000.0}]
        lappend rows [list $level [step $level $q_threshold] [step $level $qb_threshold]]
    }
    return $rows
}

proc write_rows {name rows {header 1}} {
    set lines [expr {$header ? [list " v-sweep v(xa.qb) v(xb.q)"] : {}}]
    foreach row $rows {lappend lines [join $row "  "]}
    return [makeFile [join $lines \n] $name]
}

proc rounded {margins} {
    lmap value $margins {format %.3f $value}
}

# MARGINS
# The wing of a stored one spans Q from the end of the forced-Q step to
# 0.9 V and QB from 0 to the forced-QB threshold, and the wing of a zero the
# mirror of it: min(0.9 - 0.451, 0.45) = 0.449 V for steps at 0.45 V, and
# 0.499 and 0.399 V for steps at 0.40 and 0.50 V.
test symmetric {step inverters at half the supply give two equal wings} -body {
    rounded [coitile::snm::margins [butterfly 0.45 0.45]]
} -result {0.449 0.449 0.449}

test wings-one-larger {the smaller wing is taken when the one wing is larger} -body {
    rounded [coitile::snm::margins [butterfly 0.40 0.50]]
} -result {0.499 0.399 0.399}

test wings-zero-larger {the smaller wing is taken when the zero wing is larger} -body {
    rounded [coitile::snm::margins [butterfly 0.50 0.40]]
} -result {0.399 0.499 0.399}

# Two inverters of gain -1 lie on one line, so neither state holds.
test no-wings {curves that meet along their length give no margin} -body {
    set rows {}
    for {set i 0} {$i <= 90} {incr i} {
        set level [expr {$i / 100.0}]
        lappend rows [list $level [expr {0.9 - $level}] [expr {0.9 - $level}]]
    }
    rounded [coitile::snm::margins $rows]
} -result {0.000 0.000 0.000}

# READER
test read-header {the header line of wrdata is skipped} -body {
    llength [coitile::snm::read_butterfly [write_rows header.txt [butterfly 0.45 0.45]]]
} -result 901

test read-plain {a file without a header is read} -body {
    llength [coitile::snm::read_butterfly [write_rows plain.txt [butterfly 0.45 0.45] 0]]
} -result 901

test read-missing {a missing file fails} -body {
    coitile::snm::read_butterfly [file join [temporaryDirectory] no_such_butterfly.txt]
} -returnCodes error -match glob -result {*no_such_butterfly.txt not found}

test read-garbled {a value that is no number fails} -body {
    set rows [butterfly 0.45 0.45]
    lset rows 10 1 0.9x
    coitile::snm::read_butterfly [write_rows garbled.txt $rows]
} -returnCodes error -match glob -result {*line 12: '0.9x' is not a number}

test read-columns {a row of two columns fails} -body {
    set rows [butterfly 0.45 0.45]
    lset rows 5 {0.005 0.9}
    coitile::snm::read_butterfly [write_rows columns.txt $rows]
} -returnCodes error -match glob -result {*line 7 has 2 columns, not 3}

test read-short {two points fail} -body {
    coitile::snm::read_butterfly [write_rows short.txt [lrange [butterfly 0.45 0.45] 0 1]]
} -returnCodes error -match glob -result {*fewer than 3 points}

test read-empty {an empty file fails} -body {
    coitile::snm::read_butterfly [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*fewer than 3 points}

# CURVES
test sweep-backwards {a sweep that does not rise fails} -body {
    coitile::snm::margins [lreverse [butterfly 0.45 0.45]]
} -returnCodes error -result {the forced level does not fall through the sweep, so it is no inverter curve}

test curve-rising {a forced-Q curve that rises fails} -body {
    set rows {}
    for {set i 0} {$i <= 90} {incr i} {
        set level [expr {$i / 100.0}]
        lappend rows [list $level [expr {2 * $level}] [expr {0.9 - $level}]]
    }
    coitile::snm::margins $rows
} -returnCodes error -match glob -result {QB less the forced Q does not fall*}

# A forced-QB cell whose source missed its node holds Q at 0.9 V
test node-missed {a curve that does not swing fails} -body {
    set rows {}
    foreach row [butterfly 0.45 0.45] {
        lappend rows [lreplace $row 2 2 0.9]
    }
    coitile::snm::margins $rows
} -returnCodes error -result {Q of the forced-QB cell goes from 0.9 to 0.9 V over a sweep to 0.9 V, so its node was not forced}

# The forced-Q curve falls to a floor 0.1 mV either side of a tenth of the
# 0.9 V sweep
proc floored {floor} {
    lmap row [butterfly 0.45 0.45] {
        lassign $row level qb q
        list $level [expr {max($qb, $floor)}] $q
    }
}

test swing-inside {a curve that ends just inside the bottom tenth is taken} -body {
    llength [coitile::snm::margins [floored 0.0899]]
} -result 3

test swing-past {a curve that ends just past the bottom tenth fails} -body {
    coitile::snm::margins [floored 0.0901]
} -returnCodes error -match glob -result {QB of the forced-Q cell goes from 0.9 to 0.0901 V*}

# COMMAND
test command-figures {the command prints the three figures} -body {
    exec tclsh $tool [write_rows command.txt [butterfly 0.40 0.50]]
} -result "one_mv = 499.00\nzero_mv = 399.00\nsnm_mv = 399.00"

test command-missing {the command fails on a missing file} -body {
    exec tclsh $tool [file join [temporaryDirectory] no_such_butterfly.txt]
} -returnCodes error -match glob -result {snm: *not found}

test command-no-folder {the command fails without a file or SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR tclsh $tool
} -returnCodes error -result {snm: no file given and SIGNOFF_DIR is not set}

cleanupTests
