package require Tcl 8.6
package provide coitile::sizing::figures 1.0
package require csv

namespace eval coitile::sizing::figures {
    variable boltzmann 1.380649e-23
}

proc coitile::sizing::figures::number {name value {sign positive}} {
    if {![string is double -strict $value]} {error "$name is '$value', not a number"}
    if {$sign eq "positive" && $value <= 0} {error "$name is '$value', not a positive number"}
    return $value
}

# HELD NODE
# The node is sampled on its whole capacitance, the pair's gate to the
# common source included, and the buffer then moves the common source after
# it, which leaves the sampled charge on the smaller settled capacitance.
# From the held-node noise and the hold gain of a run: the sampling and the
# settled capacitance, and their fixed part once the settled gate share
# (equation D.11) is taken off (F).
proc coitile::sizing::figures::hold_caps {held_uv gain celsius gate_final} {
    variable boltzmann
    number "held-node noise" $held_uv
    number "hold gain" $gain
    number "temperature" $celsius any
    number "settled gate capacitance" $gate_final
    set kt [expr {$boltzmann * ($celsius + 273.15)}]
    set sample [expr {$kt / pow($held_uv * 1e-6, 2)}]
    set final [expr {$sample / $gain}]
    set fixed [expr {$final - $gate_final}]
    if {$fixed <= 0} {error "the settled gate capacitance exceeds the held node's"}
    return [dict create sample $sample final $final fixed $fixed gate_sample [expr {$sample - $fixed}]]
}

# The same node with another pair, and the kT/C it leaves at the output (uV)
proc coitile::sizing::figures::hold_scaled {caps gate_final gate_sample} {
    number "settled gate capacitance" $gate_final
    number "sampling gate capacitance" $gate_sample
    set fixed [dict get $caps fixed]
    return [dict create sample [expr {$fixed + $gate_sample}] final [expr {$fixed + $gate_final}] fixed $fixed]
}

proc coitile::sizing::figures::ktc_out {caps celsius} {
    variable boltzmann
    set kt [expr {$boltzmann * ($celsius + 273.15)}]
    return [expr {1e6 * sqrt($kt * [dict get $caps sample]) / [dict get $caps final]}]
}

# OFFSET
# Input-referred sigma of the pair and load mismatch (mV), Pelgrom with the
# kit's threshold coefficients (mV um) and gate areas (um2) of one device
proc coitile::sizing::figures::offset_sigma {pmos_a nmos_a pair_area load_area gm_ratio} {
    foreach {name value} [list "pair coefficient" $pmos_a "load coefficient" $nmos_a \
            "pair area" $pair_area "load area" $load_area "gm ratio" $gm_ratio] {
        number $name $value
    }
    return [expr {sqrt(2.0 * $pmos_a * $pmos_a / $pair_area
        + 2.0 * $nmos_a * $nmos_a / $load_area * $gm_ratio * $gm_ratio)}]
}

# Worse of the mean plus and less three sigma
proc coitile::sizing::figures::three_sigma {mean sigma} {
    return [expr {max(abs($mean + 3.0 * $sigma), abs($mean - 3.0 * $sigma))}]
}

# WORST AND LEAST
# Worst of a dict of conditions and figures: the largest, or the largest
# magnitude with -magnitude. Returns the condition and its figure.
proc coitile::sizing::figures::worst {figures {how -largest}} {
    if {[dict size $figures] == 0} {error "no figures to take the worst of"}
    set found {}
    dict for {condition value} $figures {
        number "figure at $condition" $value any
        set key [expr {$how eq "-magnitude" ? abs($value) : $value}]
        if {$found eq "" || $key > [lindex $found 2]} {set found [list $condition $value $key]}
    }
    return [lrange $found 0 1]
}

proc coitile::sizing::figures::least {values} {
    if {[llength $values] == 0} {error "no figures to take the least of"}
    foreach value $values {number "figure" $value any}
    return [tcl::mathfunc::min {*}$values]
}

# Chosen candidate and runner-up: the two least areas of those that pass.
# Each entry is a list of name, area and pass.
proc coitile::sizing::figures::pick {entries} {
    set passing {}
    foreach entry $entries {
        lassign $entry name area pass
        number "area of $name" $area
        if {$pass} {lappend passing [list $name $area]}
    }
    if {[llength $passing] == 0} {error "no candidate passes"}
    set sorted [lsort -real -index 1 $passing]
    return [list [lindex $sorted 0 0] [lindex $sorted 1 0]]
}

# LIMITS
# [[spec]] rows of the limits files: name, min, max and stretch
proc coitile::sizing::figures::limits {paths} {
    set rows {}
    foreach path $paths {
        if {![file exists $path]} {error "limits file $path not found"}
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set current {}
        lappend lines {[[end]]}
        foreach line $lines {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {[dict exists $current name]} {dict set rows [dict get $current name] $current}
                set current [expr {$line eq {[[spec]]} ? [dict create] : {}}]
                set inside [expr {$line eq {[[spec]]}}]
                continue
            }
            if {![info exists inside] || !$inside} continue
            if {[regexp {^(name|min|max|stretch)\s*=\s*"?([^"]*?)"?$} $line -> key value]} {
                dict set current $key $value
            }
        }
    }
    return $rows
}

# 1 when a figure lies inside the limits of its row, with margin (a
# fraction of each limit's magnitude) to spare
proc coitile::sizing::figures::meets {row value {margin 0.0}} {
    number "figure" $value any
    number "margin" $margin any
    if {[dict exists $row max]} {
        set max [dict get $row max]
        if {$value > $max - $margin * abs($max) + 1e-12} {return 0}
    }
    if {[dict exists $row min]} {
        set min [dict get $row min]
        if {$value < $min + $margin * abs($min) - 1e-12} {return 0}
    }
    return 1
}

# SIGNOFF FIGURES
# candidate,row,figure,run lines, as a dict of candidate, run and row
proc coitile::sizing::figures::read_signoff {path candidates rows} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "candidate,row,figure,run"} {
        error "$path does not begin with candidate,row,figure,run"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split [string trim $line]]
        if {[llength $fields] != 4} {error "$path: '$line' is not candidate,row,figure,run"}
        lassign $fields name row figure run
        if {$name ni $candidates} {error "$path: no candidate $name"}
        if {$row ni $rows} {error "$path: no row $row"}
        if {![string is double -strict $figure]} {error "$path: $name $row is '$figure', not a number"}
        if {[string trim $run] eq ""} {error "$path: $name $row names no run"}
        dict set figures $name $run $row $figure
    }
    return $figures
}
