package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] sizing]
package require coitile::sizing::bias
package require coitile::sizing::spice

# Rules of one input level, counting their calls
set calls 0
proc below {limit vin} {incr ::calls; expr {$vin <= $limit}}
proc above {limit vin} {incr ::calls; expr {$vin >= $limit}}
proc window {bottom top vin} {incr ::calls; expr {$vin >= $bottom && $vin <= $top}}

# HOLDING RANGE
test range-high-end {a rule that fails above 1.923 V holds to within 10 mV under it} -body {
    set range [coitile::sizing::bias::holding_range {below 1.923}]
    set high [dict get $range high]
    list [dict get $range pass] [dict get $range low] [expr {$high <= 1.923 && $high > 1.913}]
} -result {0 0.5 1}

test range-low-end {a rule that fails below 0.6 V holds from within 10 mV over it} -body {
    set range [coitile::sizing::bias::holding_range {above 0.6}]
    set low [dict get $range low]
    list [dict get $range pass] [expr {$low >= 0.6 && $low < 0.61}] [dict get $range high]
} -result {0 1 2.0}

test range-both-ends {a rule that fails at both ends gives both ends} -body {
    dict get [coitile::sizing::bias::holding_range {window 0.777 1.601}] low
} -result 0.78

test range-both-ends-high {the high end of the same rule} -body {
    dict get [coitile::sizing::bias::holding_range {window 0.777 1.601}] high
} -result 1.6

test range-empty {a rule that fails at 1.25 V gives an empty range} -body {
    coitile::sizing::bias::holding_range {window 1.3 1.4}
} -result {pass 0 low {} high {}}

test range-everywhere {a rule that holds everywhere gives 0.5 to 2.0} -body {
    coitile::sizing::bias::holding_range {window 0 5}
} -result {pass 1 low 0.5 high 2.0}

test range-count {the search takes at most 3 + 2 x 7 evaluations} -body {
    set ::calls 0
    coitile::sizing::bias::holding_range {window 0.503 1.997}
    expr {$::calls <= 17}
} -result 1

test range-garbled-rule {a rule that returns no verdict fails} -body {
    coitile::sizing::bias::holding_range {apply {{vin} {return maybe}}}
} -returnCodes error -match glob -result "*gave 'maybe'*"

test range-broken-rule {a rule that cannot run fails} -body {
    coitile::sizing::bias::holding_range {apply {{vin} {error "ngspice failed"}}}
} -returnCodes error -result "ngspice failed"

test range-start-outside {a start outside the range fails} -body {
    coitile::sizing::bias::holding_range {window 0 5} 0.5 2.0 2.5
} -returnCodes error -match glob -result "*needs*"

# CROSSINGS OF THE ANALYSIS FILE
proc analysis_file {text} {
    return [makeFile $text analysis_case.tcl]
}

test crossings-read {crossings come back as corners in file order} -body {
    coitile::sizing::spice::crossings [analysis_file {
        buffer {step 1.5}
        crossings {
            ss_cold_low {process ss temp -40 vdd 2.97}   ;# low supply
            ff_hot      {process ff temp 85 vdd 3.3}
        }
    }]
} -result {{name ss_cold_low process ss temp -40 vdd 2.97} {name ff_hot process ff temp 85 vdd 3.3}}

test crossings-missing {an analysis file without crossings fails} -body {
    coitile::sizing::spice::crossings [analysis_file {buffer {step 1.5}}]
} -returnCodes error -match glob -result "*has no crossings"

test crossings-no-file {a missing analysis file fails} -body {
    coitile::sizing::spice::crossings [file join [temporaryDirectory] no_analysis.tcl]
} -returnCodes error -match glob -result "*not found"

test crossings-garbled-vdd {a supply that is no number fails} -body {
    coitile::sizing::spice::crossings [analysis_file {crossings {ss_cold {process ss temp -40 vdd 3.3V}}}]
} -returnCodes error -match glob -result "*vdd '3.3V'*"

test crossings-no-temp {a crossing without a temperature fails} -body {
    coitile::sizing::spice::crossings [analysis_file {crossings {ss_cold {process ss vdd 3.3}}}]
} -returnCodes error -match glob -result "*has no temp"

test crossings-process {an unknown process fails} -body {
    coitile::sizing::spice::crossings [analysis_file {crossings {ss_cold {process slow temp -40 vdd 3.3}}}]
} -returnCodes error -match glob -result "*process 'slow'*"

test crossings-design {the design's four crossings} -body {
    lmap corner [coitile::sizing::spice::crossings [file join [file dirname $here] sizing analysis.tcl]] {
        dict get $corner name
    }
} -result {ss_cold ss_cold_low ff_hot ff_hot_low}

removeFile analysis_case.tcl
cleanupTests
