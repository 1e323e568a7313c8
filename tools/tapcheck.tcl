# Usage: tclsh tools/tapcheck.tcl EXTRACTED.spice SCHEMATIC.spice
# Stands in for LVS on cells that hold no device (taps and strip ends).
proc subckt {path} {
    if {![file exists $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    set devices {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$inside} {error "$path: nested .subckt"}
            set inside 1
            set ports [lsort $rest]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {!$inside} {error "$path: .ends without .subckt"}
            return [dict create name $name ports $ports devices $devices]
        }
        if {!$inside} continue
        switch -glob -- [string tolower [string index $line 0]] {
            x - m - q - d {lappend devices [lindex $line 0]}
            c - r {}
            default {error "$path: cannot read line '$line'"}
        }
    }
    error "$path holds no complete .subckt"
}

proc compare {extracted schematic} {
    set layout [subckt $extracted]
    set drawn [subckt $schematic]
    set findings {}
    if {[dict get $layout ports] ne [dict get $drawn ports]} {
        lappend findings "ports differ: layout [dict get $layout ports], schematic [dict get $drawn ports]"
    }
    foreach side {layout drawn} label {layout schematic} {
        set devices [dict get [set $side] devices]
        if {[llength $devices] > 0} {
            lappend findings "the $label holds devices ([join $devices ,]) where none belong"
        }
    }
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "tapcheck.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tapcheck.tcl EXTRACTED SCHEMATIC"
        exit 2
    }
    if {[catch {compare {*}$argv} findings]} {
        puts stderr "tapcheck: $findings"
        exit 1
    }
    if {[llength $findings] > 0} {
        foreach finding $findings {puts stderr "tapcheck: [lindex $argv 0]: $finding"}
        exit 1
    }
    puts "tapcheck: [file tail [lindex $argv 0]] matches its schematic"
}
