# Usage: tclsh tools/snm.tcl [BUTTERFLY_FILE], by default butterfly.txt in SIGNOFF_DIR
package require Tcl 8.6

namespace eval coitile::snm {}

# READER
# Columns as ngspice's wrdata writes them with wr_singlescale and
# wr_vecnames: the forced level, QB of the cell whose Q is forced, and Q of
# the cell whose QB is forced.
proc coitile::snm::read_butterfly {path} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != 3} {
            error "$path line $number has [llength $fields] columns, not 3"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {error "$path holds fewer than 3 points"}
    return $rows
}

# CURVES
# Along a line QB = Q + c, the forced-Q curve gives the offset c = QB - Q
# falling with the level and the forced-QB curve gives c = level - Q rising
# with it. Q where each curve meets the line, by linear interpolation.
proc coitile::snm::crossing {offsets positions c} {
    set low 0
    set high [expr {[llength $offsets] - 1}]
    set rising [expr {[lindex $offsets $high] > [lindex $offsets 0]}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set above [expr {[lindex $offsets $middle] > $c}]
        if {$above == $rising} {set high $middle} else {set low $middle}
    }
    set c1 [lindex $offsets $low]
    set c2 [lindex $offsets $high]
    set x1 [lindex $positions $low]
    set x2 [lindex $positions $high]
    return [expr {$x1 + ($x2 - $x1) * ($c - $c1) / ($c2 - $c1)}]
}

proc coitile::snm::strictly {direction values name} {
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {($direction eq "falling" && $b >= $a) || ($direction eq "rising" && $b <= $a)} {
            error "$name does not fall through the sweep, so it is no inverter curve"
        }
    }
}

# Largest square in each wing of the butterfly, in V. The square's diagonal
# lies on a line of slope 1 between the curves, and its side is the change
# of Q between them. Below the diagonal (the wing of a stored one) the
# forced-QB curve lies to the right, above it the forced-Q curve. Returns the wing of the stored one (Q high), that of the
# stored zero, and the smaller of the two, which is 0 where a wing is missing.
proc coitile::snm::margins {rows} {
    set level {}
    foreach row $rows {lappend level [lindex $row 0]}
    strictly rising $level "the forced level"
    set forced_q_offsets {}
    set forced_q_positions {}
    set forced_qb_offsets {}
    set forced_qb_positions {}
    foreach row $rows {
        lassign $row x qb q
        lappend forced_q_offsets [expr {$qb - $x}]
        lappend forced_q_positions $x
        lappend forced_qb_offsets [expr {$x - $q}]
        lappend forced_qb_positions $q
    }
    strictly falling $forced_q_offsets "QB less the forced Q"
    strictly rising $forced_qb_offsets "the forced QB less Q"

    # A source that missed its node leaves the other node where the latch
    # stood, which still counts as falling against the sweep, so each curve
    # must also swing from the top tenth to the bottom tenth of the sweep.
    set top [lindex $level end]
    foreach column {1 2} name {"QB of the forced-Q cell" "Q of the forced-QB cell"} {
        set first [lindex $rows 0 $column]
        set last [lindex $rows end $column]
        if {$first < 0.9 * $top || $last > 0.1 * $top} {
            error "$name goes from $first to $last V over a sweep to $top V, so its node was not forced"
        }
    }

    set low [expr {max([lindex $forced_q_offsets end], [lindex $forced_qb_offsets 0])}]
    set high [expr {min([lindex $forced_q_offsets 0], [lindex $forced_qb_offsets end])}]
    set one 0.0
    set zero 0.0
    foreach c [concat $forced_q_offsets $forced_qb_offsets] {
        if {$c < $low || $c > $high} continue
        set side [expr {[crossing $forced_qb_offsets $forced_qb_positions $c] \
            - [crossing $forced_q_offsets $forced_q_positions $c]}]
        if {$c < 0} {
            set one [expr {max($one, $side)}]
        } else {
            set zero [expr {max($zero, -$side)}]
        }
    }
    return [list $one $zero [expr {min($one, $zero)}]]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: snm.tcl [BUTTERFLY_FILE]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) butterfly.txt]
    } else {
        puts stderr "snm: no file given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {coitile::snm::margins [coitile::snm::read_butterfly $path]} result]} {
        puts stderr "snm: $result"
        exit 1
    }
    lassign $result one zero snm
    puts [format "one_mv = %.2f" [expr {$one * 1000}]]
    puts [format "zero_mv = %.2f" [expr {$zero * 1000}]]
    puts [format "snm_mv = %.2f" [expr {$snm * 1000}]]
}
