# Usage: tclsh tools/cycle_time.tcl ?--schematic? ?--log FILE? ?PERIOD_NS ...?
# Runs the short pattern at each period through signoff sim at ss, 85 C and
# 1.08 V, and prints the shortest period down to which every run reads no
# wrong bit. --log reads a saved output of signoff sim in place of running it.
set periods {10 8 6 5 4 3 2.5 2}
set schematic 0
set log ""
while {[string match --* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        --schematic {set schematic 1}
        --log {set argv [lassign $argv log]}
        default {
            puts stderr "usage: cycle_time.tcl ?--schematic? ?--log FILE? ?PERIOD_NS ...?"
            exit 2
        }
    }
}
if {[llength $argv] > 0} {
    set periods $argv
}
foreach period $periods {
    if {![string is double -strict $period] || $period <= 0} {
        puts stderr "cycle_time: $period is not a period in ns"
        exit 2
    }
}
set periods [lsort -real -decreasing -unique $periods]

# RUNS
# The row conditions are pinned to the corner's own, so that the supply-end
# rows of the pattern bench do not add their crossings to the sweep.
if {$log eq ""} {
    set command [list signoff sim signoff/linebuf.toml pattern -j 2 --corner ss_hot \
        --at temp=85 --at vdd=1.08 --at period=[join [lmap period $periods {string cat $period n}] ,]]
    if {$schematic} {
        lappend command --schematic
    }
    set status [catch {exec {*}$command 2>@1} output]
} else {
    set handle [open $log]
    set output [read $handle]
    close $handle
}

# FIGURES
# signoff sim prints one line for each point, "pattern ss_hot period=5n
# temp=85.0 vdd=1.08: errors=0, aliased_words=0", or the fault of the run.
set results {}
set faults {}
foreach period $periods {
    set pattern "^pattern ss_hot period=${period}n temp=85(?:\\.0)? vdd=1\\.08: (.*)$"
    if {![regexp -line $pattern $output -> summary]} {
        lappend faults "no run at $period ns"
    } elseif {![regexp {(?:^| )errors=([^ ,]+)(?:,|$)} $summary -> errors]
            || ![string is double -strict $errors]} {
        lappend faults "no error count at $period ns: $summary"
    } else {
        dict set results $period [expr {int($errors)}]
    }
}
if {[llength $faults] > 0} {
    puts stderr [join $faults \n]
    if {$log eq ""} {
        puts stderr $output
    }
    exit 1
}

set shortest ""
set failed 0
foreach period $periods {
    set errors [dict get $results $period]
    puts [format "%6s ns  %3d wrong bits" $period $errors]
    if {$errors > 0} {
        set failed 1
    } elseif {!$failed} {
        set shortest $period
    }
}
if {$shortest eq ""} {
    puts stderr "cycle_time: the longest period, [lindex $periods 0] ns, reads wrong bits"
    exit 1
}
puts "cycle_time_ns = $shortest"
