proc coitile::sizing {cell} {
    variable root
    set path [file join $root sizing sizes.tcl]
    set handle [open $path]
    set text [regsub -all -line {^\s*#.*$} [read $handle] ""]
    close $handle
    if {![dict exists $text $cell]} {
        error "sizing table $path has no entry for $cell"
    }
    return [dict get $text $cell]
}
