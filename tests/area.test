package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root sizing]
package require coitile::netlist
package require coitile::sizing::area
package require coitile::sizing::figures
set argv0 area.test
source [file join $root tools footprint.tcl]

set sizes [coitile::netlist::read_table [file join $root sizing sizes.tcl]]
set plan_two {plan beside_tail tail {nf 2}}

# Cases with fixed heights name the first pair, 8/2 um, the pair of the
# slices drawn at commits 5ddabbd and 8d3e9d8 whose heights they check.

proc part {cell args} {
    return [coitile::sizing::area::$cell $::sizes {*}$args]
}

proc height {candidate {table {}} {sizes {}}} {
    if {$sizes eq ""} {set sizes $::sizes}
    return [format %.2f [dict get [coitile::sizing::area::candidate $candidate $sizes $table] height]]
}

proc within {model drawn} {
    expr {abs($model - $drawn) <= 0.05 * abs($drawn)}
}

# MODEL AGAINST THE DRAWN SLICE
test drawn-parts {every leaf box of the model is within 5% of the drawn leaf} -body {
    set off {}
    foreach cell {tgate load_mirror input_pair tail_source cap_array} {
        lassign [mag_box [file join $root mag $cell.mag]] x1 y1 x2 y2
        set box [part $cell]
        if {![within [dict get $box width] [expr {$x2 - $x1}]] || ![within [dict get $box height] [expr {$y2 - $y1}]]} {
            lappend off $cell
        }
    }
    set off
} -result {}

# The model lets the rows set the height, where the drawn slice with the
# 8/1.5 um pair is as high as its capacitor arrays and their landings: 32.90 um
# against the model's 31.45 um, 4.4% (signoff/pending, study:area:model).
test drawn-slice {the drawn plan is within 5% of the tiled slice's height and area} -body {
    lassign [mag_box [file join $root mag column_slice.mag]] x1 y1 x2 y2
    set model [coitile::sizing::area::candidate {plan stacked_beside_tail} $sizes]
    list [within [dict get $model height] [expr {$y2 - $y1}]] \
        [within [dict get $model area] [expr {($x2 - $x1) * ($y2 - $y1)}]]
} -result {1 1}

test first-slice {the five-row plan gives the 44.23 um of the slice drawn at commit 5ddabbd} -body {
    format %.2f [dict get [coitile::sizing::area::candidate {plan stack pair {l 2.0}} $sizes] height]
} -result 44.23

test tie-space-limit {the turned-switch row fits at a tie space of 0.35 um and is refused at 0.36 um} -body {
    set fits [dict get [coitile::sizing::area::candidate {plan stacked_beside_tail pair {l 2.0}} $sizes [coitile::sizing::area::with {tie_space 0.35}]] height]
    list [format %.2f $fits] [catch {coitile::sizing::area::candidate {plan stacked_beside_tail pair {l 2.0}} $sizes [coitile::sizing::area::with {tie_space 0.36}]} message] \
        [string match {row of tgate over tgate beside tail_source is 12.01 um wide*} $message]
} -result {34.45 1 1}

test turned-tail-fingers {the turned tail is drawn with one finger, and two are refused} -body {
    coitile::sizing::area::candidate {plan stacked_beside_tail tail {nf 2}} $sizes
} -returnCodes error -result {the turned tail is drawn with one finger}

test drawn-rules {values shared with tcl/lib/rules.tcl agree with it} -body {
    namespace eval ::coitile {}
    source [file join $root tcl lib rules.tcl]
    set differ {}
    foreach name {contact diff_contact well_tie_hv well_pdiff_hv well_tap_hv well_space} {
        if {[coitile::rule $name] != [coitile::sizing::area::value $name]} {lappend differ $name}
    }
    set differ
} -result {}

test drawn-leaf-defaults {values taken from the leaf defaults agree with them} -body {
    set ::coitile::root $root
    foreach file {tcl/lib/sizing.tcl tcl/cells/load_mirror.tcl tcl/cells/tail_source.tcl tcl/cells/input_pair.tcl
            tcl/cells/tgate.tcl tcl/cells/cap_array.tcl} {
        source [file join $root $file]
    }
    set pairs [list \
        [dict get [coitile::load_mirror_defaults] ring] ring [dict get [coitile::load_mirror_defaults] ring_gap] ring_gap \
        [dict get [coitile::tail_source_defaults] ring] ring [dict get [coitile::tail_source_defaults] ring_gap] ring_gap \
        [dict get [coitile::input_pair_defaults] ring] ring [dict get [coitile::input_pair_defaults] ring_gap] pair_ring_gap \
        [dict get [coitile::input_pair_defaults] gap] pair_gap \
        [dict get [coitile::tgate_defaults] column_gap] switch_column [dict get [coitile::tgate_defaults] jumper_gap] switch_jumper \
        [dict get [coitile::cap_array_defaults] spacing] mim_space]
    set differ {}
    foreach {leaf name} $pairs {
        if {$leaf != [coitile::sizing::area::value $name]} {lappend differ $name}
    }
    set differ
} -result {}

# RULE VALUES
# Everything the model gives for a set of values: part boxes, row widths and
# heights of two plans and the capacitor stack
proc signature {table} {
    set result {}
    foreach {cell args} [list tgate {} load_mirror {} load_mirror 1 tail_source {} tail_source {{nf 2}} \
            input_pair {} cap_array {}] {
        set box [coitile::sizing::area::$cell $::sizes $table {*}$args]
        lappend result [format %.4f [dict get $box width]] [format %.4f [dict get $box height]]
    }
    foreach plan [list {plan stack} $::plan_two {plan stacked_beside_tail}] {
        set rows [coitile::sizing::area::plan_rows [dict get $plan plan] $::sizes $table {} [expr {[dict exists $plan tail] ? [dict get $plan tail] : {}}]]
        foreach row $rows {lappend result [format %.4f [coitile::sizing::area::row_width $row $table]]}
        lappend result [format %.4f [dict get [coitile::sizing::area::slice $rows $table] height]]
    }
    lappend result [format %.4f [coitile::sizing::area::cap_stack $::sizes $table]]
    return $result
}

test every-value-counts {each value of the table, 0.01 um larger, changes the model} -body {
    set base [signature {}]
    set dead {}
    dict for {name entry} $coitile::sizing::area::values {
        set changed [coitile::sizing::area::with [list $name [expr {[lindex $entry 0] + 0.01}]]]
        if {[signature $changed] eq $base} {lappend dead $name}
    }
    set dead
} -result {}

test well-space-past {NW.b1 at 1.81 um raises both plans by one gap of 0.01 um} -body {
    set table [coitile::sizing::area::with {well_space 1.81}]
    list [height {plan stack pair {l 2.0}} $table] [height [dict merge $plan_two {pair {l 2.0}}] $table]
} -result {44.24 37.69}

test well-tap-past {NW.f1 at 0.63 um raises the five rows by their three tap gaps} -body {
    height {plan stack pair {l 2.0}} [coitile::sizing::area::with {well_tap_hv 0.63}]
} -result 44.26

test pair-fits-pitch {a pair of two 3.60 um fingers fills the pitch exactly} -body {
    height [dict merge $plan_two {pair {w 7.2 l 2.0 nf 2}}]
} -result 32.92

test pair-past-pitch {a pair of two 3.61 um fingers is refused} -body {
    height [dict merge $plan_two {pair {w 7.22 l 2.0 nf 2}}]
} -returnCodes error -match glob -result {row of input_pair is 12.02 um wide, over the 12.0 um pitch}

test oxide-past {TGO.e at 0.87 um refuses the pair that filled the pitch} -body {
    height [dict merge $plan_two {pair {w 7.2 l 2.0 nf 2}}] [coitile::sizing::area::with {oxide_space 0.87}]
} -returnCodes error -match glob -result {row of input_pair is 12.01 um wide*}

test tail-fits-beside {a tail of 3.16 um fingers fits beside the two switches} -body {
    height {plan beside_tail tail {w 6.32 nf 2} pair {l 2.0}}
} -result 37.68

test tail-past-beside {a tail of 3.17 um fingers no longer fits beside the switches and is refused} -body {
    height {plan beside_tail tail {w 6.34 nf 2}}
} -returnCodes error -match glob -result {row of tgate over tgate beside tail_source is 12.01 um wide*}

test tail-one-finger {the tail in one finger does not fit beside the switches} -body {
    height {plan beside_tail}
} -returnCodes error -match glob -result {row of tgate over tgate beside tail_source is 13.15 um wide*}

test turned-load-refused {the read switch beside the turned load mirror is refused} -body {
    height {plan beside_load_and_tail tail {nf 2}}
} -returnCodes error -match glob -result {row of tgate beside load_mirror is 12.29 um wide*}

test turned-load-wider-pitch {on a wider pitch the same plan is only 2.31 um lower than the drawn one} -body {
    format %.2f [dict get [coitile::sizing::area::candidate {plan beside_load_and_tail tail {nf 2} pair {l 2.0}} $sizes {} 13.0] height]
} -result 41.92

test capacitors-fit {the capacitor arrays fit a slice as high as their stack} -body {
    height [dict merge $plan_two {pair {w 6.8 l 1.25 nf 2}}] [coitile::sizing::area::with {hold_gap 13.85}]
} -result 29.92

test capacitors-past {capacitor arrays 0.01 um higher than the slice are refused} -body {
    height [dict merge $plan_two {pair {w 6.8 l 1.25 nf 2}}] [coitile::sizing::area::with {hold_gap 13.87}]
} -returnCodes error -match glob -result {the capacitor arrays take 29.93 um, over the 29.92 um slice}

test pair-odd-fingers {a pair with three fingers cannot keep its common centroid} -body {
    part input_pair {} {w 6.0 nf 3}
} -returnCodes error -match glob -result {*even finger count*}

test load-fingers {a load mirror of two fingers a device is refused} -body {
    coitile::sizing::area::load_mirror [dict replace $sizes load_mirror [dict replace [dict get $sizes load_mirror] nf 2]]
} -returnCodes error -match glob -result {*one finger a device*}

test unknown-plan {an unknown floor plan fails} -body {
    height {plan sideways}
} -returnCodes error -result {no floor plan sideways}

# MISSING AND GARBLED SIZES
test missing-entry {a sizing table without the tail fails} -body {
    height {plan stack} {} [dict remove $sizes tail_source]
} -returnCodes error -result {sizing table has no entry for tail_source}

test missing-key {a pair entry without a length fails} -body {
    height {plan stack} {} [dict replace $sizes input_pair [dict remove [dict get $sizes input_pair] l]]
} -returnCodes error -result {sizing entry input_pair has no l}

test missing-dummy {a switch entry without its dummy width fails} -body {
    coitile::sizing::area::tgate [dict replace $sizes tgate_p [dict remove [dict get $sizes tgate_p] dummy_w]]
} -returnCodes error -match glob -result {sizing entry tgate_p has dummy_w '', not a positive number}

test garbled-size {a text width in the sizing table fails} -body {
    height {plan stack} {} [dict replace $sizes load_mirror [dict replace [dict get $sizes load_mirror] w two]]
} -returnCodes error -result {sizing entry load_mirror has w 'two', not a positive number}

test garbled-override {a text length in a candidate's pair fails} -body {
    height [dict merge $plan_two {pair {l short}}]
} -returnCodes error -result {sizing entry input_pair has l 'short', not a positive number}

test fractional-fingers {a fractional finger count fails} -body {
    height {plan beside_tail tail {nf 1.5}}
} -returnCodes error -match glob -result {*fractional finger count}

test garbled-value {a text value in the rule table fails} -body {
    height {plan stack} [coitile::sizing::area::with {well_space wide}]
} -returnCodes error -result {area model: well_space is 'wide', not a length}

test unknown-value {a change of a value the table lacks fails} -body {
    coitile::sizing::area::with {gate_extension 0.2}
} -returnCodes error -result {area model: no value gate_extension}

# WORST AND LEAST
test worst-second {the worst of two figures is the larger, when it comes second} -body {
    coitile::sizing::figures::worst {tt 464 ss_hot 497}
} -result {ss_hot 497}

test worst-first {the worst of two figures is the larger, when it comes first} -body {
    coitile::sizing::figures::worst {ss_hot 497 tt 464}
} -result {ss_hot 497}

test worst-magnitude {by magnitude a negative figure can be the worst, in both orders} -body {
    list [coitile::sizing::figures::worst {tt -4.61 ss_hot 4.41} -magnitude] \
        [coitile::sizing::figures::worst {ss_hot 4.41 tt -4.61} -magnitude]
} -result {{tt -4.61} {tt -4.61}}

test worst-garbled {a figure that is not a number fails} -body {
    coitile::sizing::figures::worst {tt 464 ss_hot slow}
} -returnCodes error -result {figure at ss_hot is 'slow', not a number}

test worst-empty {no figures fail} -body {
    coitile::sizing::figures::worst {}
} -returnCodes error -result {no figures to take the worst of}

test least-both {the least gm/ID is found in both orders} -body {
    list [coitile::sizing::figures::least {15.2 12.9}] [coitile::sizing::figures::least {12.9 15.2}]
} -result {12.9 12.9}

test pick-orders {the least passing area is chosen and the next is runner-up, in both orders} -body {
    list [coitile::sizing::figures::pick {{C5 383.0 1} {C6 371.0 1} {C7 359.0 0}}] \
        [coitile::sizing::figures::pick {{C7 359.0 0} {C6 371.0 1} {C5 383.0 1}}] \
        [coitile::sizing::figures::pick {{C6 383.0 1} {C5 371.0 1}}]
} -result {{C6 C5} {C6 C5} {C5 C6}}

test pick-none {no passing candidate fails} -body {
    coitile::sizing::figures::pick {{C0 530.8 0}}
} -returnCodes error -result {no candidate passes}

test pick-garbled {a candidate without a numeric area fails} -body {
    coitile::sizing::figures::pick {{C0 big 1}}
} -returnCodes error -result {area of C0 is 'big', not a number}

test row-height-orders {a row is as high as its higher column, in both orders} -body {
    set tail [part tail_source {} {nf 2}]
    set switch [part tgate]
    list [coitile::sizing::area::row_height [list [list $switch $switch] [list $tail]] {}] \
        [coitile::sizing::area::row_height [list [list $tail] [list $switch $switch]] {}]
} -result {11.8 11.8}

test margin-orders {a side with a tap and a well takes the tap's margin, in both orders} -body {
    list [coitile::sizing::area::side_margin {ptap nwell:VDD} {}] [coitile::sizing::area::side_margin {nwell:VDD ptap} {}]
} -result {0.7 0.7}

test gap-orders {the larger of two rules between edges decides, in both orders} -body {
    list [coitile::sizing::area::kinds_gap {nwell:CS} {nwell:VDD ptap} {}] [coitile::sizing::area::kinds_gap {nwell:CS} {ptap nwell:VDD} {}]
} -result {1.8 1.8}

test row-gap-slack {a short column leaves its slack against the rule on its top edge} -body {
    set switch [part tgate]
    set turned [part load_mirror {} 1]
    set pair [part input_pair]
    format %.2f [coitile::sizing::area::row_gap [list [list $switch] [list $turned]] [list [list $pair]] {}]
} -result 0.62

# LIMITS AND MARGINS
set limits [coitile::sizing::figures::limits [list [file join $root signoff slice.limits.toml] [file join $root signoff slice.toml]]]

test limits-read {rows of both limits files are read} -body {
    list [dict get $limits noise max] [dict get $limits pedestal stretch] [dict get $limits pedestal_mid min]
} -result {500 true -5.0}

test limits-missing {a missing limits file fails} -body {
    coitile::sizing::figures::limits [list [file join $here cases no_such.toml]]
} -returnCodes error -match glob -result {*not found}

test margin-max {with 2% to spare, 490 uV meets the noise row and 490.1 uV does not} -body {
    set row [dict get $limits noise]
    list [coitile::sizing::figures::meets $row 490.0 0.02] [coitile::sizing::figures::meets $row 490.1 0.02] \
        [coitile::sizing::figures::meets $row 500.0] [coitile::sizing::figures::meets $row 500.1]
} -result {1 0 1 0}

test margin-min {with 2% to spare, -4.90 mV meets the pedestal at 1.25 V and -4.91 mV does not} -body {
    set row [dict get $limits pedestal_mid]
    list [coitile::sizing::figures::meets $row -4.90 0.02] [coitile::sizing::figures::meets $row -4.91 0.02]
} -result {1 0}

# HAND FIGURES
test hold-caps {the drawn slice's held node at tt: 103.5 fF sampled, 71.6 fF settled, 289.1 uV at the output} -body {
    set caps [coitile::sizing::figures::hold_caps 200.1 1.445 27 12e-15]
    list [format %.1f [expr {[dict get $caps sample] * 1e15}]] [format %.1f [expr {[dict get $caps final] * 1e15}]] \
        [format %.1f [coitile::sizing::figures::ktc_out $caps 27]]
} -result {103.5 71.6 289.1}

test hold-smaller-gate {a smaller gate lowers the kT/C at the output} -body {
    set caps [coitile::sizing::figures::hold_caps 200.1 1.445 27 12e-15]
    set smaller [coitile::sizing::figures::hold_scaled $caps 8e-15 30e-15]
    expr {[coitile::sizing::figures::ktc_out $smaller 27] < [coitile::sizing::figures::ktc_out $caps 27]}
} -result 1

test hold-garbled {a held-node figure that is not a number fails} -body {
    coitile::sizing::figures::hold_caps noisy 1.445 27 12e-15
} -returnCodes error -result {held-node noise is 'noisy', not a number}

test offset-pelgrom {pair and load of 16 um2 with the load at half the pair's gm} -body {
    # sqrt(2 x 4.5^2 / 16 + 2 x 7^2 / 16 x 0.5^2) = sqrt(2.53125 + 1.53125)
    format %.4f [coitile::sizing::figures::offset_sigma 4.5 7.0 16 16 0.5]
} -result 2.0156

test offset-zero-area {a pair without gate area fails} -body {
    coitile::sizing::figures::offset_sigma 4.5 7.0 0 16 0.5
} -returnCodes error -result {pair area is '0', not a positive number}

test three-sigma {the drawn slice's offset row: -3.34 mV less 3 x 2.49 mV} -body {
    format %.2f [coitile::sizing::figures::three_sigma -3.34 2.49]
} -result 10.81

# SIGNOFF FILE
proc signoff_file {text} {
    return [makeFile $text area_signoff_case.csv]
}

test signoff-committed {the committed file reads, with the drawn slice's noise} -body {
    set figures [coitile::sizing::figures::read_signoff [file join $root sizing area_signoff.csv] {C0 C6 C8} {noise settling supply_current tail_current gain_error offset offset_each pedestal_mid coupling pedestal droop width area}]
    dict get $figures C0 "signoff run signoff/slice.toml, commit 5ddabbd" noise
} -result 496.9

test signoff-garbled {a figure that is not a number fails} -body {
    coitile::sizing::figures::read_signoff [signoff_file "candidate,row,figure,run\nC6,noise,low,run 1"] {C6} {noise}
} -returnCodes error -match glob -result {*C6 noise is 'low', not a number}

test signoff-header {a file without its header fails} -body {
    coitile::sizing::figures::read_signoff [signoff_file "C6,noise,480,run 1"] {C6} {noise}
} -returnCodes error -match glob -result {*does not begin with candidate,row,figure,run}

test signoff-unknown {a candidate the study lacks fails} -body {
    coitile::sizing::figures::read_signoff [signoff_file "candidate,row,figure,run\nC9,noise,480,run 1"] {C6} {noise}
} -returnCodes error -match glob -result {*no candidate C9}

test signoff-short {a line without its run fails} -body {
    coitile::sizing::figures::read_signoff [signoff_file "candidate,row,figure,run\nC6,noise,480"] {C6} {noise}
} -returnCodes error -match glob -result {*is not candidate,row,figure,run}

test signoff-missing {a missing file fails} -body {
    coitile::sizing::figures::read_signoff [file join $here cases no_such.csv] {C6} {noise}
} -returnCodes error -match glob -result {*not found}

cleanupTests
