package require Tcl 8.6
package provide coitile::netlist 1.0

namespace eval coitile::netlist {}

proc coitile::netlist::read_table {path} {
    if {![file exists $path]} {
        error "sizing table $path not found"
    }
    set handle [open $path]
    set text [regsub -all -line {^\s*#.*$} [read $handle] ""]
    close $handle
    if {[catch {dict size $text}] || [dict size $text] == 0} {
        error "sizing table $path is not a list of cells and their sizes"
    }
    dict for {cell size} $text {
        if {[catch {dict size $size}]} {
            error "sizing table $path: entry $cell is not a list of keys and values"
        }
        if {![dict exists $size model]} {
            error "sizing table $path: entry $cell has no model"
        }
        check_size $cell $size "sizing table $path: entry"
    }
    return $text
}

# A file of keys and values such as sizing/analysis.tcl, with its comments
# dropped
proc coitile::netlist::read_data {path} {
    if {![file exists $path]} {error "$path not found"}
    set handle [open $path]
    set text [regsub -all -line {;?#.*$} [read $handle] ""]
    close $handle
    if {[catch {dict size $text}]} {error "$path is not a list of keys and values"}
    return $text
}

# W, L and finger count of one entry, each present and positive
proc coitile::netlist::check_size {cell size {prefix "sizing entry"}} {
    foreach key {w l nf} {
        if {![dict exists $size $key]} {
            error "$prefix $cell has no $key"
        }
        set value [dict get $size $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$prefix $cell has $key '$value', not a positive number"
        }
    }
    if {![string is integer -strict [dict get $size nf]]} {
        error "$prefix $cell has a fractional finger count"
    }
}

proc coitile::netlist::um {value} {
    return "[format %g $value]u"
}

proc coitile::netlist::entry {table cell} {
    if {![dict exists $table $cell]} {
        error "sizing table has no entry for $cell"
    }
    return [dict get $table $cell]
}

proc coitile::netlist::device {name d g s b size {w {}} {nf {}}} {
    if {$w eq ""} {set w [dict get $size w]}
    if {$nf eq ""} {set nf [dict get $size nf]}
    return "$name $d $g $s $b [dict get $size model] w=[um $w] l=[um [dict get $size l]] ng=$nf"
}

# CELLS
proc coitile::netlist::input_pair {table} {
    set size [entry $table input_pair]
    set finger [expr {[dict get $size w] / [dict get $size nf]}]
    set lines [list ".subckt input_pair INP INN DP DN CS"]
    lappend lines [device XA DP INP CS CS $size]
    lappend lines [device XB DN INN CS CS $size]
    foreach name {XDA1 XDA2} {lappend lines [device $name DP CS CS CS $size $finger 1]}
    foreach name {XDB1 XDB2} {lappend lines [device $name DN CS CS CS $size $finger 1]}
    lappend lines ".ends"
    return $lines
}

proc coitile::netlist::load_mirror {table} {
    set size [entry $table load_mirror]
    return [list ".subckt load_mirror D1 D2 VSS" \
        [device XD D1 D1 VSS VSS $size] \
        [device XO D2 D1 VSS VSS $size] \
        ".ends"]
}

proc coitile::netlist::tail_source {table} {
    set size [entry $table tail_source]
    return [list ".subckt tail_source CS VBP VDD" \
        [device XT CS VBP VDD VDD $size] \
        ".ends"]
}

proc coitile::netlist::cascode_mirror {table} {
    set size [entry $table cascode_mirror]
    set cascode [dict replace $size w [dict get $size cascode_w] l [dict get $size cascode_l]]
    return [list ".subckt cascode_mirror IN OUT VSS" \
        [device XCD IN IN MID VSS $cascode] \
        [device XMD MID MID VSS VSS $size] \
        [device XCO OUT IN LOW VSS $cascode] \
        [device XMO LOW MID VSS VSS $size] \
        ".ends"]
}

proc coitile::netlist::edge_left {table} {
    set size [entry $table bias_diode]
    set lines [list ".subckt edge_left IBIAS VBP SMP SMP_OUT SMPB_OUT VDD VSS" \
        "XM IBIAS VBP VSS cascode_mirror" \
        [device XP VBP VBP VDD VDD $size]]

    # CLOCK DRIVERS
    foreach {stage input output} {input SMP INVERTED  smp INVERTED SMP_OUT  smpb SMP_OUT SMPB_OUT} {
        set name [string toupper $stage]
        lappend lines [device XN$name $output $input VSS VSS [entry $table driver_${stage}_n]]
        lappend lines [device XP$name $output $input VDD VDD [entry $table driver_${stage}_p]]
    }
    lappend lines ".ends"
    return $lines
}

proc coitile::netlist::column_buffer {table} {
    return [list ".subckt column_buffer INP OUT VBP VDD VSS" \
        "XPAIR INP OUT DP OUT CS input_pair" \
        "XLOAD DP OUT VSS load_mirror" \
        "XTAIL CS VBP VDD tail_source" \
        ".ends"]
}

proc coitile::netlist::tgate {table} {
    set n [entry $table tgate_n]
    set p [entry $table tgate_p]
    return [list ".subckt tgate A B CK CKB VDD VSS" \
        [device XN A CK B VSS $n] \
        [device XP A CKB B VDD $p] \
        [device XDN B CKB B VSS $n [dict get $n dummy_w] 1] \
        [device XDP B CK B VDD $p [dict get $p dummy_w] 1] \
        ".ends"]
}

proc coitile::netlist::capacitor {name top bottom size} {
    return "$name $top $bottom [dict get $size model] w=[um [dict get $size w]] l=[um [dict get $size l]]"
}

proc coitile::netlist::cap_unit {table} {
    set size [entry $table cap_unit]
    return [list ".subckt cap_unit TOP BOT" [capacitor XC TOP BOT $size] ".ends"]
}

proc coitile::netlist::cap_array {table} {
    set size [entry $table cap_unit]
    return [list ".subckt cap_array TOP BOT" \
        [capacitor XC1 TOP BOT $size] \
        [capacitor XC2 TOP BOT $size] \
        ".ends"]
}

proc coitile::netlist::tap_n {table} {
    return [list ".subckt tap_n VDD" ".ends"]
}

proc coitile::netlist::tap_p {table} {
    return [list ".subckt tap_p VSS" ".ends"]
}

proc coitile::netlist::edge_right {table} {
    return [list ".subckt edge_right VDD VSS" ".ends"]
}

proc coitile::netlist::bus_segment {table} {
    set n [entry $table row_select_n]
    set p [entry $table row_select_p]
    return [list ".subckt bus_segment COL PIX RS RSB VDD VSS" \
        [device XN PIX RS COL VSS $n] \
        [device XP PIX RSB COL VDD $p] \
        ".ends"]
}

proc coitile::netlist::bitcell_8t {table} {
    set down [entry $table bitcell_pull_down]
    set up [entry $table bitcell_pull_up]
    set access [entry $table bitcell_access]
    set read [entry $table bitcell_read]
    return [list ".subckt bitcell_8t WWL RWL WBL WBLB RBL VDD VSS" \
        [device XPUA Q QB VDD VDD $up] \
        [device XPDA Q QB VSS VSS $down] \
        [device XPUB QB Q VDD VDD $up] \
        [device XPDB QB Q VSS VSS $down] \
        [device XACA WBL WWL Q VSS $access] \
        [device XACB WBLB WWL QB VSS $access] \
        [device XRDL MID QB VSS VSS $read] \
        [device XRDU RBL RWL MID VSS $read] \
        ".ends"]
}

# Two words of two bits
proc coitile::netlist::bitcell_tile2x2 {table} {
    set lines [list ".subckt bitcell_tile2x2 WWL0 WWL1 RWL0 RWL1 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS"]
    foreach word {0 1} {
        foreach bit {0 1} {
            lappend lines "XC$word$bit WWL$word RWL$word WBL$bit WBLB$bit RBL$bit VDD VSS bitcell_8t"
        }
    }
    lappend lines ".ends"
    return $lines
}

# Bitcell array of the line buffer, one word to a row
proc coitile::netlist::lb_array {table} {
    set ports {}
    foreach net {WWL RWL} {
        for {set word 0} {$word < 16} {incr word} {lappend ports $net\[$word\]}
    }
    foreach net {WBL WBLB RBL} {
        for {set bit 0} {$bit < 8} {incr bit} {lappend ports $net\[$bit\]}
    }
    set lines [list ".subckt lb_array [join $ports] VDD VSS"]
    for {set word 0} {$word < 16} {incr word} {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines "XC${word}_$bit WWL\[$word\] RWL\[$word\] WBL\[$bit\] WBLB\[$bit\] RBL\[$bit\] VDD VSS bitcell_8t"
        }
    }
    lappend lines ".ends"
    return $lines
}

# LINE BUFFER PERIPHERY
# Gates of the periphery, as device lines named from a prefix
proc coitile::netlist::inverter {name in out n p} {
    return [list [device ${name}N $out $in VSS VSS $n] [device ${name}P $out $in VDD VDD $p]]
}

# NAND2 with input a next to the output in the nmos stack
proc coitile::netlist::nand2 {name a b out n p} {
    return [list [device ${name}NA $out $a ${name}_s VSS $n] [device ${name}NB ${name}_s $b VSS VSS $n] \
        [device ${name}PA $out $a VDD VDD $p] [device ${name}PB $out $b VDD VDD $p]]
}

# NOR2 with input a next to the output in the pmos stack
proc coitile::netlist::nor2 {name a b out n p} {
    return [list [device ${name}NA $out $a VSS VSS $n] [device ${name}NB $out $b VSS VSS $n] \
        [device ${name}PA $out $a ${name}_s VDD $p] [device ${name}PB ${name}_s $b VDD VDD $p]]
}

# Word line drivers of two words: WWLk = SELk and WCLK, RWLk = SELk and RCLK
proc coitile::netlist::wl_driver {table} {
    set nand_n [entry $table wl_nand_n]
    set nand_p [entry $table wl_nand_p]
    set inv_n [entry $table wl_inv_n]
    set inv_p [entry $table wl_inv_p]
    set lines [list ".subckt wl_driver SEL0 SEL1 WCLK RCLK WWL0 RWL0 WWL1 RWL1 VDD VSS"]
    foreach word {0 1} {
        foreach line {W R} {
            lappend lines {*}[nand2 X${line}N$word SEL$word ${line}CLK ${line}N$word $nand_n $nand_p]
            lappend lines {*}[inverter X${line}I$word ${line}N$word ${line}WL$word $inv_n $inv_p]
        }
    }
    lappend lines ".ends"
    return $lines
}

# Write driver of one bit: WBL = D and WBLB = not D while WE is high, both
# high otherwise
proc coitile::netlist::write_driver {table} {
    set lines [list ".subckt write_driver D WE WBL WBLB VDD VSS"]
    lappend lines {*}[inverter XI D DB [entry $table wd_inv_n] [entry $table wd_inv_p]]
    lappend lines {*}[nand2 XT WE DB WBL [entry $table wd_nand_n] [entry $table wd_nand_p]]
    lappend lines {*}[nand2 XC WE D WBLB [entry $table wd_nand_n] [entry $table wd_nand_p]]
    lappend lines ".ends"
    return $lines
}

# RBL precharge of one bit, on while PCB is low
proc coitile::netlist::rbl_precharge {table} {
    return [list ".subckt rbl_precharge RBL PCB VDD" \
        [device XP RBL PCB VDD VDD [entry $table rbl_precharge_p]] \
        ".ends"]
}

# Read buffer of one bit: the skewed inverter SO = not RBL, then a latch open
# while RCLK is high, whose output Q follows RBL
proc coitile::netlist::read_buffer {table} {
    set pass_n [entry $table rb_pass_n]
    set pass_p [entry $table rb_pass_p]
    set lines [list ".subckt read_buffer RBL RCLK RCLKB Q VDD VSS"]
    lappend lines {*}[inverter XS RBL SO [entry $table rb_sense_n] [entry $table rb_sense_p]]
    lappend lines [device XTN X RCLK SO VSS $pass_n] [device XTP X RCLKB SO VDD $pass_p]
    lappend lines {*}[inverter XO X Q [entry $table rb_out_n] [entry $table rb_out_p]]
    lappend lines {*}[inverter XK Q XF [entry $table rb_keep_n] [entry $table rb_keep_p]]
    lappend lines [device XFN X RCLKB XF VSS $pass_n] [device XFP X RCLK XF VDD $pass_p]
    lappend lines ".ends"
    return $lines
}

# Clock control: WCLK = CLK and WE, RCLK = CLK and not WE, and PCB = CLK or
# RCLK, so that the precharge starts only after RCLK has closed the latches
proc coitile::netlist::lb_control {table} {
    set nand_n [entry $table ctl_nand_n]
    set nand_p [entry $table ctl_nand_p]
    set drive_n [entry $table ctl_drive_n]
    set drive_p [entry $table ctl_drive_p]
    set lines [list ".subckt lb_control CLK WE WCLK RCLK RCLKB PCB VDD VSS"]
    lappend lines {*}[inverter XE WE WEB [entry $table ctl_inv_n] [entry $table ctl_inv_p]]
    lappend lines {*}[nand2 XW CLK WE WCLKB $nand_n $nand_p]
    lappend lines {*}[inverter XWD WCLKB WCLK $drive_n $drive_p]
    lappend lines {*}[nand2 XR CLK WEB RCLKB $nand_n $nand_p]
    lappend lines {*}[inverter XRD RCLKB RCLK $drive_n $drive_p]
    lappend lines {*}[nor2 XP RCLK CLK PCN [entry $table ctl_nor_n] [entry $table ctl_nor_p]]
    lappend lines {*}[inverter XPD PCN PCB $drive_n $drive_p]
    lappend lines ".ends"
    return $lines
}

proc coitile::netlist::write {cell table_path out_path} {
    set table [read_table $table_path]
    if {[info commands ::coitile::netlist::$cell] eq "" || $cell in {read_table um device entry write capacitor inverter nand2 nor2}} {
        error "no netlist writer for cell $cell"
    }
    set lines [list "* $cell, written by sizing/netlist.tcl from the sizing table"]
    lappend lines {*}[$cell $table]
    set handle [open $out_path w]
    puts $handle [join $lines \n]
    close $handle
}
