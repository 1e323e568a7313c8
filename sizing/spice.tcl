package require Tcl 8.6
package provide coitile::sizing::spice 1.0

namespace eval coitile::sizing::spice {
    variable cap_libs {typ cap_typ wcs cap_wcs bcs cap_bcs}
    variable processes {tt ss ff sf fs}
}

# Corners of a locked limits file: the [[corner]] tables only
proc coitile::sizing::spice::corners {limits_path} {
    if {![file exists $limits_path]} {
        error "limits file $limits_path not found"
    }
    set handle [open $limits_path]
    set corners {}
    set current {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {[dict size $current] > 0} {lappend corners $current}
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} continue
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            close $handle
            error "limits file $limits_path: cannot read corner line '$line'"
        }
        dict set current $key $value
    }
    close $handle
    if {[dict size $current] > 0} {lappend corners $current}
    if {[llength $corners] == 0} {
        error "limits file $limits_path has no corner"
    }
    return $corners
}

# Crossings of the hand-analysis inputs, as corners for run. They name no cap
# section, so the capacitors stay typical, which is enough for an operating
# point.
proc coitile::sizing::spice::crossings {analysis_path} {
    variable processes
    if {![file exists $analysis_path]} {
        error "analysis file $analysis_path not found"
    }
    set handle [open $analysis_path]
    set text [regsub -all -line {;?#.*$} [read $handle] ""]
    close $handle
    if {[catch {dict get $text crossings} table] || [catch {dict size $table} count] || $count == 0} {
        error "analysis file $analysis_path has no crossings"
    }
    set corners {}
    dict for {name values} $table {
        if {[catch {dict size $values}]} {
            error "crossing $name is not a list of keys and values"
        }
        foreach key {process temp vdd} {
            if {![dict exists $values $key]} {
                error "crossing $name has no $key"
            }
        }
        dict with values {}
        if {$process ni $processes} {
            error "crossing $name has process '$process', not one of $processes"
        }
        if {![string is double -strict $temp]} {
            error "crossing $name has temp '$temp', not a number"
        }
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "crossing $name has vdd '$vdd', not a positive number"
        }
        lappend corners [dict create name $name process $process temp $temp vdd $vdd]
    }
    return $corners
}

# Writes corner.inc and netlist.inc beside a copy of the deck and runs it.
# Returns the path of the log, which holds what the deck printed.
proc coitile::sizing::spice::run {deck netlists corner params run_dir} {
    variable cap_libs
    file mkdir $run_dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $kit [file join $run_dir .spiceinit]
    set handle [open [file join $run_dir .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    file copy -force $deck [file join $run_dir [file tail $deck]]

    set lines [list ".lib cornerMOShv.lib mos_[dict get $corner process]"]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    lappend lines ".lib cornerCAP.lib [dict get $cap_libs $cap]"
    lappend lines ".temp [dict get $corner temp]"
    set values [list "vdd=[dict get $corner vdd]"]
    dict for {key value} $params {lappend values "$key=$value"}
    lappend lines ".param [join $values]"
    write_file [file join $run_dir corner.inc] [join $lines \n]
    set includes [lmap path $netlists {string cat ".include " [file normalize $path]}]
    write_file [file join $run_dir netlist.inc] [join $includes \n]

    set log [file join $run_dir run.log]
    set here [pwd]
    cd $run_dir
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b [file tail $deck] > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $run_dir: [string range $message 0 200]"
    }
    return $log
}

proc coitile::sizing::spice::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
