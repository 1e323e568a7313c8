package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing pedestal.tcl]

set scratch [makeDirectory pedestal_cases]

proc log_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

set good_log {Circuit: sample switch pedestal at one input level
switch_n vgs 2.05 vth 0.861955
switch_p vgs 1.25 vth 1.26577
tracked             =  1.250000e+00
held                =  1.234910e+00
tracked_v = 1.25
held_v = 1.23491
pedestal_mv = -15.09}

# RUN LOGS
test log-good {a complete log gives every figure} -body {
    set figures [coitile::pedestal::read_log [log_file good.log $good_log]]
    lmap key {tracked_v held_v pedestal_mv switch_n_vgs switch_n_vth switch_p_vgs switch_p_vth} {dict get $figures $key}
} -result {1.25 1.23491 -15.09 2.05 0.861955 1.25 1.26577}

test log-missing {a missing log fails} -body {
    coitile::pedestal::read_log [file join $scratch no_such_run.log]
} -returnCodes error -match glob -result "pedestal log * not found"

test log-garbled-value {a pedestal that is not a number fails} -body {
    coitile::pedestal::read_log [log_file garbled.log [string map {"pedestal_mv = -15.09" "pedestal_mv = -15.0x9"} $good_log]]
} -returnCodes error -match glob -result "*pedestal_mv is '-15.0x9', not a number"

test log-empty-value {an empty pedestal from a failed measurement fails} -body {
    coitile::pedestal::read_log [log_file empty.log [string map {"pedestal_mv = -15.09" "pedestal_mv = "} $good_log]]
} -returnCodes error -match glob -result "*pedestal_mv is '', not a number"

test log-truncated {a log cut off before the pedestal fails} -body {
    coitile::pedestal::read_log [log_file truncated.log [lindex [split $good_log \n] 0]]
} -returnCodes error -match glob -result "*has no tracked_v line"

test log-no-operating-point {a log without the switch operating point fails} -body {
    coitile::pedestal::read_log [log_file no_op.log [string map {"switch_p vgs 1.25 vth 1.26577" ""} $good_log]]
} -returnCodes error -match glob -result "*no operating point for switch_p"

# WORST CASE
test worst-negative-last {a larger negative value after a smaller positive one is picked} -body {
    coitile::pedestal::worst {{a 1.5} {b -2.9}}
} -result {b -2.9}

test worst-negative-first {a larger negative value before a smaller positive one is picked} -body {
    coitile::pedestal::worst {{b -2.9} {a 1.5}}
} -result {b -2.9}

test worst-positive-last {a larger positive value after a smaller negative one is picked} -body {
    coitile::pedestal::worst {{a -0.4} {b 3.1} {c 0.2}}
} -result {b 3.1}

test worst-positive-first {a larger positive value before a smaller negative one is picked} -body {
    coitile::pedestal::worst {{b 3.1} {a -0.4}}
} -result {b 3.1}

test worst-empty {no figures fails} -body {
    coitile::pedestal::worst {}
} -returnCodes error -result "no pedestal figures to compare"

test worst-text {a figure that is not a number fails} -body {
    coitile::pedestal::worst {{a 1.0} {b nan?}}
} -returnCodes error -match glob -result "*of b is 'nan?', not a number"

# KIT MODEL FILES
set models {.model first_psp psp103va type = +1
+ toxo = '7.4256e-09*first_toxo' epsroxo = 3.9
+ toxovo = '7.4e-09' lov = '6.3866e-08 -((1-pre_layout)*1e-08 )'
.model first_psp_rf psp103va type = +1
+ toxo = 9e-09
.model second_psp psp103va type = -1
+ toxo = 6.945e-09}

set corner_file {.LIB mos_tt
  .param first_toxo = 1.0000
.ENDL mos_tt
.LIB mos_tt_mismatch
  .param first_toxo = 1.2000
.ENDL mos_tt_mismatch
.LIB mos_ss
  .param first_toxo = 1.0400
.ENDL mos_ss}

test model-value {the leading number of an expression is read from the named card only} -body {
    list [coitile::pedestal::model_value $models first_psp toxo] \
        [coitile::pedestal::model_value $models first_psp lov] \
        [coitile::pedestal::model_value $models first_psp_rf toxo] \
        [coitile::pedestal::model_value $models second_psp toxo]
} -result {7.4256e-09 6.3866e-08 9e-09 6.945e-09}

test model-missing-key {a parameter missing from the card fails} -body {
    coitile::pedestal::model_value $models second_psp lov
} -returnCodes error -result "model second_psp has no numeric lov"

test model-missing {a missing model fails} -body {
    coitile::pedestal::model_value $models third_psp toxo
} -returnCodes error -result "model third_psp not found"

test section-value {a corner parameter is read from its own section} -body {
    list [coitile::pedestal::section_value $corner_file mos_tt first_toxo] \
        [coitile::pedestal::section_value $corner_file mos_ss first_toxo]
} -result {1.0000 1.0400}

test section-missing {a missing section fails} -body {
    coitile::pedestal::section_value $corner_file mos_ff first_toxo
} -returnCodes error -result "section mos_ff not found"

removeDirectory pedestal_cases
cleanupTests
