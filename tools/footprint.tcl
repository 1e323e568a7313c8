# Usage: tclsh tools/footprint.tcl CELL.mag REPORT.json CELL
# Compares the tiler's bounding box, read from the .mag, with signoff's
# CELL.width_um and CELL.area_um2.
package require json

# The ihp-sg13g2 tech file has a lambda of 0.01 um; magscale scales it.
proc mag_box {path} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {error "$path is not a Magic layout"}
    set unit 0.01
    set box {}
    set section ""
    set transform {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {set unit [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]}
            << {set section [lindex $words 1]}
            use {set transform {}}
            transform {set transform [lrange $words 1 6]}
            box {
                if {[llength $transform] != 6} {error "$path: use without transform before '$line'"}
                lassign $transform a b c d e f
                lassign [lrange $words 1 4] x1 y1 x2 y2
                foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
                    set box [grow $box [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
                }
            }
            rect - rlabel {
                if {$section eq "checkpaint"} continue
                set coords [expr {[lindex $words 0] eq "rect" ? [lrange $words 1 4] : [lrange $words 2 5]}]
                foreach value $coords {
                    if {![string is integer -strict $value]} {error "$path: cannot read '$line'"}
                }
                lassign $coords x1 y1 x2 y2
                set box [grow [grow $box $x1 $y1] $x2 $y2]
            }
        }
    }
    if {$box eq ""} {error "$path holds no geometry"}
    return [lmap value $box {expr {$value * $unit}}]
}

proc grow {box x y} {
    if {$box eq ""} {return [list $x $y $x $y]}
    lassign $box x1 y1 x2 y2
    return [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
}

proc figure {report cell name} {
    if {![file exists $report]} {error "$report not found"}
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} data]} {error "$report is not JSON"}
    if {[dict exists $data figures "$cell.$name"]} {
        set value [dict get $data figures "$cell.$name"]
    } else {
        set value [spec_figure $data $name]
        if {$value eq ""} {error "$report has no figure $cell.$name"}
    }
    if {![string is double -strict $value]} {error "$report: $cell.$name is '$value'"}
    return $value
}

# The width row's figure appears only in the text of its spec item, such as
# "12 um (at most 12) at the bounding box of column_slice".
proc spec_figure {data name} {
    set rows {width_um {width um} area_um2 {area um2}}
    if {![dict exists $rows $name] || ![dict exists $data checks spec items]} {return ""}
    lassign [dict get $rows $name] row unit
    foreach item [dict get $data checks spec items] {
        if {[dict get $item name] ne $row} continue
        if {![regexp "^(\\S+) $unit " [dict get $item text] -> value]} {
            error "spec item $row reads '[dict get $item text]'"
        }
        return $value
    }
    return ""
}

# Both figures must agree to the digits signoff prints.
proc compare {mag report cell} {
    lassign [mag_box $mag] x1 y1 x2 y2
    set own [dict create width_um [expr {$x2 - $x1}] area_um2 [expr {($x2 - $x1) * ($y2 - $y1)}]]
    set findings {}
    dict for {name value} $own {
        set signed [figure $report $cell $name]
        set digits [expr {[string first . $signed] < 0 ? 0 : [string length $signed] - [string first . $signed] - 1}]
        if {[format "%.${digits}f" $value] ne [format "%.${digits}f" $signed]} {
            lappend findings [format "%s.%s is %s in the report and %.${digits}f from the tiler" $cell $name $signed $value]
        }
    }
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "footprint.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: footprint.tcl CELL.mag REPORT.json CELL"
        exit 2
    }
    if {[catch {compare {*}$argv} findings]} {
        puts stderr "footprint: $findings"
        exit 1
    }
    foreach finding $findings {puts stderr "footprint: $finding"}
    if {[llength $findings] > 0} {exit 1}
    lassign [mag_box [lindex $argv 0]] x1 y1 x2 y2
    puts [format "footprint: %s %.3f by %.3f um agrees with the report" [lindex $argv 2] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
