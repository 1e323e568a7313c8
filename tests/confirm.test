package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools confirm.tcl]
source $tool
set cases [file join $here cases confirm]
set base [file join $cases run]
set limits [file join $cases limits.toml]
set model [file join $cases model.tcl]

# HELPERS
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A run folder from the base fixture. Changes map "row corner" to a new
# value, or to nothing to drop the row.
proc run_with {name {changes {}}} {
    set run [makeDirectory confirm_$name]
    file mkdir [file join $run spec]
    file copy -force [file join $::base report.json] $run
    set lines {}
    foreach line [split [read_text [file join $::base spec values.csv]] \n] {
        set fields [split $line ,]
        set key [lrange $fields 0 1]
        if {[dict exists $changes $key]} {
            if {[dict get $changes $key] eq ""} continue
            lset fields 2 [dict get $changes $key]
            set line [join $fields ,]
        }
        lappend lines $line
    }
    write_text [file join $run spec values.csv] [join $lines \n]
    return $run
}

proc model_with {name text} {
    return [makeFile $text confirm_$name.tcl]
}

proc confirm {run {model_path ""}} {
    if {$model_path eq ""} {set model_path $::model}
    coitile::confirm::compare $run $model_path $::limits
}

proc failures {results} {
    set failed {}
    foreach result $results {
        if {[dict get $result verdict] ne "PASS"} {
            lappend failed [list [dict get $result pair] [dict get $result corner]]
        }
    }
    return $failed
}

# AGREEMENT
# Confirming settling figures: tt 250 + 50 ln(0.25 / 0.0105) = 408.50 ns,
# ss_hot 315 + 60 ln(0.24 / 0.0105) = 502.76 ns, ff_cold 210 + 40 ln(0.24 /
# 0.0105) = 335.17 ns. Gain: |-0.30 + 0.05 - 0.20| = 0.45 % at tt. Offset
# at samples 1, 2, 3 and 10: the track offset + 0.8 + 0.75 = -4.55, 3.85,
# 1.15 and 6.30 mV.
test all-agree {the base run agrees on all 24 comparisons} -body {
    set results [confirm $base]
    list [llength $results] [failures $results]
} -result {24 {}}

test settling-figure {the slew and linear rows give the hand figure at ss_hot} -body {
    format %.2f [dict get [lindex [confirm $base] 1] confirm]
} -result 502.76

# SETTLING, 20% OF THE PRIMARY
# 502.76 / 1.199 = 419.31 and 502.76 / 1.201 = 418.61
test settling-above-inside {a confirm 19.9% above the primary agrees} -body {
    failures [confirm [run_with settling_above_inside {{settling ss_hot} 419.31}]]
} -result {}

test settling-above-past {a confirm 20.1% above the primary fails} -body {
    failures [confirm [run_with settling_above_past {{settling ss_hot} 418.61}]]
} -result {{settling ss_hot}}

# 502.76 / 0.801 = 627.66 and 502.76 / 0.799 = 629.23
test settling-below-inside {a confirm 19.9% below the primary agrees} -body {
    failures [confirm [run_with settling_below_inside {{settling ss_hot} 627.65}]]
} -result {}

test settling-below-past {a confirm 20.1% below the primary fails} -body {
    failures [confirm [run_with settling_below_past {{settling ss_hot} 629.24}]]
} -result {{settling ss_hot}}

# SUPPLY, 5% OF THE PRIMARY
test supply-above-inside {a held current 4.9% above agrees} -body {
    failures [confirm [run_with supply_above_inside {{supply_current_held tt} 1.049}]]
} -result {}

test supply-above-past {a held current 5.1% above fails} -body {
    failures [confirm [run_with supply_above_past {{supply_current_held tt} 1.051}]]
} -result {{supply_current tt}}

test supply-below-inside {a held current 4.9% below agrees} -body {
    failures [confirm [run_with supply_below_inside {{supply_current_held tt} 0.951}]]
} -result {}

test supply-below-past {a held current 5.1% below fails} -body {
    failures [confirm [run_with supply_below_past {{supply_current_held tt} 0.949}]]
} -result {{supply_current tt}}

# TAIL, 10% OF THE PRIMARY
# Against the model's 1.0 uA: 0.0901 / 0.9099 = 9.90%, 0.0918 / 0.9082 = 10.11%
test tail-above-inside {a model tail 9.9% above the simulated one agrees} -body {
    failures [confirm [run_with tail_above_inside {{tail_current tt} 0.9099}]]
} -result {}

test tail-above-past {a model tail 10.1% above the simulated one fails} -body {
    failures [confirm [run_with tail_above_past {{tail_current tt} 0.9082}]]
} -result {{tail_current tt}}

# 0.1099 / 1.1099 = 9.90%, 0.1124 / 1.1124 = 10.10%
test tail-below-inside {a model tail 9.9% below the simulated one agrees} -body {
    failures [confirm [run_with tail_below_inside {{tail_current tt} 1.1099}]]
} -result {}

test tail-below-past {a model tail 10.1% below the simulated one fails} -body {
    failures [confirm [run_with tail_below_past {{tail_current tt} 1.1124}]]
} -result {{tail_current tt}}

# GAIN, 0.1 PERCENTAGE POINT
test gain-above-inside {a confirm 0.099 pp above the primary agrees} -body {
    failures [confirm [run_with gain_above_inside {{gain_error tt} 0.351}]]
} -result {}

test gain-above-past {a confirm 0.101 pp above the primary fails} -body {
    failures [confirm [run_with gain_above_past {{gain_error tt} 0.349}]]
} -result {{gain_error tt}}

test gain-below-inside {a confirm 0.099 pp below the primary agrees} -body {
    failures [confirm [run_with gain_below_inside {{gain_error tt} 0.549}]]
} -result {}

test gain-below-past {a confirm 0.101 pp below the primary fails} -body {
    failures [confirm [run_with gain_below_past {{gain_error tt} 0.551}]]
} -result {{gain_error tt}}

# |-0.30 + 0.05 + 0.20| = 0.05 would agree, the right sense gives 0.45
test gain-coupling-sign {a gain error that needs the coupling added fails} -body {
    failures [confirm [run_with gain_coupling_sign {{gain_error tt} 0.05}]]
} -result {{gain_error tt}}

# SETTLING MODEL, 20% OF THE PRIMARY
# 420 x 1.199 = 503.58, 420 x 1.201 = 504.42, 420 x 0.801 = 336.42, 420 x 0.799 = 335.58
foreach {name figure verdict} {
    above-inside 503.58 {} above-past 504.42 {{settling_model tt}}
    below-inside 336.42 {} below-past 335.58 {{settling_model tt}}
} {
    test model-$name "a model settling time of $figure ns against 420 ns" -body {
        failures [confirm $base [model_with model_$name "settling_ns {tt $figure} tail_ua 1.0"]]
    } -result $verdict
}

# OFFSET IN EACH SAMPLE, 1 MV
# Sample 3 confirms at -0.4 + 0.8 + 0.75 = 1.15 mV
foreach {name figure verdict} {
    below-inside 2.149 {} below-past 2.151 {{offset_each_sample {tt sample 3}}}
    above-inside 0.151 {} above-past 0.149 {{offset_each_sample {tt sample 3}}}
} {
    test offset-$name "an offset of $figure mV in sample 3 against 1.15 mV" -body {
        failures [confirm [run_with offset_$name [list {offset_sample {tt sample 3}} $figure]]]
    } -result $verdict
}

test offset-first-sample {a disagreement in the first sample names that sample only} -body {
    set results [confirm [run_with offset_first {{offset_sample {tt sample 1}} -2.0}]]
    list [llength $results] [failures $results]
} -result {24 {{offset_each_sample {tt sample 1}}}}

test offset-last-sample {a disagreement in the last sample names that sample only} -body {
    set results [confirm [run_with offset_last {{offset_sample {tt sample 10}} 9.0}]]
    list [llength $results] [failures $results]
} -result {24 {{offset_each_sample {tt sample 10}}}}

# 2.3 + 0.8 - 0.75 = 2.35 would agree, the right sense gives 3.85
test offset-coupling-sign {an offset that needs the coupling subtracted fails} -body {
    failures [confirm [run_with offset_coupling_sign {{offset_sample {tt sample 2}} 2.35}]]
} -result {{offset_each_sample {tt sample 2}}}

test offset-pedestal-corner {the pedestal comes from tt alone} -body {
    failures [confirm [run_with offset_pedestal_corner {{pedestal_mid ss_hot} 9.0 {pedestal_mid ff_cold} -9.0}]]
} -result {}

# Sample 1 is off by 2.55 or 1.55 mV, sample 10 by 1.7 or 2.7 mV
test offset-worst-first {the worse of two disagreeing samples is marked when it comes first} -body {
    set run [run_with offset_worst_first {{offset_sample {tt sample 1}} -2.0 {offset_sample {tt sample 10}} 8.0}]
    lsearch -all -inline [coitile::confirm::lines [confirm $run]] offset_each_sample*
} -match glob -result {{offset_each_sample tt sample 1 * FAIL  worst of 4 samples} {offset_each_sample tt sample 10 * FAIL}}

test offset-worst-last {the worse of two disagreeing samples is marked when it comes last} -body {
    set run [run_with offset_worst_last {{offset_sample {tt sample 1}} -3.0 {offset_sample {tt sample 10}} 9.0}]
    lsearch -all -inline [coitile::confirm::lines [confirm $run]] offset_each_sample*
} -match glob -result {{offset_each_sample tt sample 1 * FAIL} {offset_each_sample tt sample 10 * FAIL  worst of 4 samples}}

test offset-worst-agreeing {samples that agree show the worst one alone} -body {
    lsearch -all -inline [coitile::confirm::lines [confirm $base]] offset_each_sample*
} -match glob -result {{offset_each_sample tt sample 10 * 6.2 mV * 6.3 mV * difference 0.1 mV * PASS  worst of 4 samples}}

# NOISE, 10% OF THE PRIMARY
foreach {name figure verdict} {
    above-inside 219.8 {} above-past 220.2 {{noise_confirm tt}}
    below-inside 180.2 {} below-past 179.8 {{noise_confirm tt}}
} {
    test noise-$name "a random-source noise of $figure uV against 200 uV" -body {
        failures [confirm [run_with noise_$name [list {noise_random tt} $figure]]]
    } -result $verdict
}

# NOISE REPEATED, 1E-6 OF THE PRIMARY
# 310.123456 x 0.9e-6 = 0.000279 and x 1.1e-6 = 0.000341
foreach {name figure verdict} {
    above-inside 310.123735 {} above-past 310.123797 {{noise_repeat tt}}
    below-inside 310.123177 {} below-past 310.123115 {{noise_repeat tt}}
    thousandth 310.433579 {{noise_repeat tt}}
} {
    test repeat-$name "a repeated noise of $figure uV against 310.123456 uV" -body {
        failures [confirm [run_with repeat_$name [list {noise_repeat tt} $figure]]]
    } -result $verdict
}

test repeat-equal {an equal repeat agrees with no difference} -body {
    set result [lsearch -inline -index 1 [confirm $base] noise_repeat]
    dict get $result difference
} -result 0.0

test repeat-digits {a repeat is printed to 8 digits} -body {
    set run [run_with repeat_digits {{noise_repeat tt} 310.123797}]
    lsearch -inline [coitile::confirm::lines [confirm $run]] noise_repeat*
} -match glob -result {* 310.12346 uV rms against * 310.1238 uV rms *FAIL}

# DROOP, WITHIN A FACTOR OF 2
# Against 0.40 mV: 0.796 and 0.804 are 1.99 and 2.01 times, 0.2004 and 0.1996 are 0.501 and 0.499 times
foreach {name figure verdict} {
    above-inside 0.796 {} above-past 0.804 {{droop tt}}
    below-inside 0.2004 {} below-past 0.1996 {{droop tt}}
} {
    test droop-$name "a hold estimate of $figure mV against a droop of 0.40 mV" -body {
        failures [confirm [run_with droop_$name [list {droop_hold tt} $figure]]]
    } -result $verdict
}

test droop-zero {a droop of zero fails} -body {
    confirm [run_with droop_zero {{droop ss_hot} 0.0}]
} -returnCodes error -match glob -result {droop at ss_hot is 0.0 against 1.2, so no factor can be taken}

test droop-hold-zero {a hold estimate of zero fails} -body {
    confirm [run_with droop_hold_zero {{droop_hold ff_cold} 0}]
} -returnCodes error -match glob -result {droop at ff_cold is 0.2 against 0, so no factor can be taken}

test droop-negative {a droop and estimate both negative fail although their ratio is 1.375} -body {
    confirm [run_with droop_negative {{droop tt} -0.40 {droop_hold tt} -0.55}]
} -returnCodes error -match glob -result {droop at tt is -0.4 against -0.55, *}

# Whole numbers must not divide as integers: 5 / 2 would give 2 and agree
test droop-integers {a droop of 2 mV against 5 mV fails} -body {
    failures [confirm [run_with droop_integers {{droop tt} 2 {droop_hold tt} 5}]]
} -result {{droop tt}}

# 1 / 10 would give 0 and agree
test relative-integers {a held current of 11 uA against 10 uA fails} -body {
    failures [confirm [run_with relative_integers {{supply_current tt} 10 {supply_current_held tt} 11}]]
} -result {{supply_current tt}}

# ONE CORNER OFF
test first-corner-off {a disagreement at the first corner names that corner only} -body {
    set results [confirm [run_with first_corner {{supply_current_held tt} 1.2}]]
    list [llength $results] [failures $results]
} -result {24 {{supply_current tt}}}

test last-corner-off {a disagreement at the last corner names that corner only} -body {
    set results [confirm [run_with last_corner {{supply_current_held ff_cold} 1.2}]]
    list [llength $results] [failures $results]
} -result {24 {{supply_current ff_cold}}}

# MISSING INPUTS
test row-missing {a row missing at one corner fails} -body {
    confirm [run_with row_missing {{supply_current_held ss_hot} {}}]
} -returnCodes error -match glob -result {*has no row supply_current_held (needed at ss_hot)}

test rows-missing {every missing row is named, with its corners} -body {
    set run [run_with rows_missing {
        {settling_slew tt} {} {settling_slew ss_hot} {} {settling_slew ff_cold} {}
        {settling_linear tt} {}
    }]
    catch {confirm $run} message
    lsort [regexp -all -inline {no row [^\n]*} $message]
} -result {{no row settling_linear (needed at tt)} {no row settling_slew (needed at tt, ss_hot, ff_cold)}}

test corner-missing {a corner with no row at all fails} -body {
    set changes {}
    foreach row {settling supply_current tail_current gain_error supply_current_held
            settling_linear settling_slew gain_error_track pedestal_slope coupling
            pedestal_mid noise noise_static noise_random droop droop_hold} {
        dict set changes [list $row ff_cold] {}
    }
    confirm [run_with corner_missing $changes]
} -returnCodes error -match glob -result {*has nothing at corner ff_cold*}

test sample-missing-track {a sample without a track offset fails} -body {
    confirm [run_with sample_missing_track {{offset_track {tt sample 3}} {}}]
} -returnCodes error -match glob -result {*has no row offset_track (needed at tt sample 3)}

test sample-missing-held {a track offset without its held sample fails} -body {
    confirm [run_with sample_missing_held {{offset_sample {tt sample 10}} {}}]
} -returnCodes error -match glob -result {*has no row offset_sample (needed at tt sample 10)}

test track-missing {track offsets missing in every sample are all named} -body {
    confirm [run_with track_missing {
        {offset_track {tt sample 1}} {} {offset_track {tt sample 2}} {}
        {offset_track {tt sample 3}} {} {offset_track {tt sample 10}} {}
    }]
} -returnCodes error -match glob -result {*has no row offset_track (needed at tt sample 1, tt sample 2, tt sample 3, tt sample 10)}

test samples-none {a run without mismatch samples fails} -body {
    set changes {}
    foreach row {offset_sample offset_track} {
        foreach seed {1 2 3 10} {dict set changes [list $row "tt sample $seed"] {}}
    }
    confirm [run_with samples_none $changes]
} -returnCodes error -match glob -result {*has no sample of offset_sample or offset_track at tt}

test sample-garbled {a sample row at a place that is no sample fails} -body {
    set run [run_with sample_garbled]
    set path [file join $run spec values.csv]
    write_text $path [string map {{offset_track,tt sample 2,} {offset_track,tt sample two,}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*gives offset_track at 'tt sample two', which is no sample at tt}

test sample-other-corner {a sample at another corner fails} -body {
    set run [run_with sample_other_corner]
    set path [file join $run spec values.csv]
    write_text $path "[read_text $path]\noffset_sample,ss_hot sample 4,1.0,mV,layout"
    confirm $run
} -returnCodes error -match glob -result {*gives offset_sample at 'ss_hot sample 4', which is no sample at tt}

test sample-unit {a track offset in uV fails} -body {
    set run [run_with sample_unit]
    set path [file join $run spec values.csv]
    write_text $path [string map {{offset_track,tt sample 2,2.3,mV} {offset_track,tt sample 2,2300,uV}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*gives offset_track in uV, not mV (needed at tt sample 2)}

test noise-unit {a noise figure without rms fails} -body {
    set run [run_with noise_unit]
    set path [file join $run spec values.csv]
    write_text $path [string map {{noise_static,ss_hot,230.0,uV rms} {noise_static,ss_hot,230.0,uV}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*gives noise_static in uV, not uV rms (needed at ss_hot)}

test repeat-missing {a run without the repeated noise fails} -body {
    confirm [run_with repeat_missing {{noise_repeat tt} {}}]
} -returnCodes error -match glob -result {*has no row noise_repeat (needed at tt)}

test model-key-missing {a model without tail_ua fails} -body {
    confirm $base [model_with no_tail {settling_ns {tt 417.3}}]
} -returnCodes error -match glob -result {*has no tail_ua (needed at tt, ss_hot, ff_cold)}

test model-corner-missing {a model without a settling time at tt fails} -body {
    confirm $base [model_with no_tt {settling_ns {ss_hot 455.0} tail_ua 1.0}]
} -returnCodes error -match glob -result {*has no settling_ns tt (needed at tt)}

test model-garbled {a model that is no dict fails} -body {
    confirm $base [model_with garbled "settling_ns \{tt 417.3"]
} -returnCodes error -match glob -result {*is not a Tcl dict}

test model-text {a model figure that is text fails} -body {
    confirm $base [model_with text {settling_ns {tt 417.3} tail_ua one}]
} -returnCodes error -match glob -result {*gives tail_ua as 'one', not a number*}

test model-file-missing {a missing model file fails} -body {
    confirm $base [file join $cases none.tcl]
} -returnCodes error -match glob -result {*none.tcl not found}

test tt-not-listed {a limits file without tt cannot confirm the model} -body {
    set text [read_text $limits]
    set text [string map {{name = "tt"} {name = "typical"}} $text]
    coitile::confirm::compare $base $model [makeFile $text confirm_limits.toml]
} -returnCodes error -match glob -result {*settling_model is confirmed at tt, which*does not list*offset_each_sample is confirmed at tt, which*}

test corner-unnamed {a limits corner without a name fails} -body {
    set text [string map {{name = "ss_hot"} {}} [read_text $limits]]
    coitile::confirm::compare $base $model [makeFile $text confirm_unnamed.toml]
} -returnCodes error -match glob -result {*has a corner without a name}

# GARBLED RUNS
test report-garbled {a report.json that is not JSON fails} -body {
    set run [run_with report_garbled]
    write_text [file join $run report.json] "version 1.6c verdict PASS"
    confirm $run
} -returnCodes error -match glob -result {*report.json is not JSON}

test report-cut {a report.json cut short fails} -body {
    set run [run_with report_cut]
    set text [read_text [file join $base report.json]]
    write_text [file join $run report.json] [string range $text 0 200]
    confirm $run
} -returnCodes error -match glob -result {*report.json is not JSON}

test report-trailing {a report.json with text after the object fails} -body {
    set run [run_with report_trailing]
    write_text [file join $run report.json] "[read_text [file join $base report.json]] verdict"
    confirm $run
} -returnCodes error -match glob -result {*report.json is not JSON}

test report-twice {a report.json holding two objects fails} -body {
    set run [run_with report_twice]
    set text [read_text [file join $base report.json]]
    write_text [file join $run report.json] $text$text
    confirm $run
} -returnCodes error -match glob -result {*report.json is not JSON}

test report-no-spec {a report.json without checks.spec fails} -body {
    set run [run_with report_no_spec]
    write_text [file join $run report.json] {{"version": "1.6c", "verdict": "PASS", "checks": {"drc": {}}}}
    confirm $run
} -returnCodes error -match glob -result {*report.json has no checks.spec}

test report-missing {a missing report.json fails} -body {
    set run [run_with report_missing]
    file delete [file join $run report.json]
    confirm $run
} -returnCodes error -match glob -result {*report.json not found}

test values-missing {a missing values.csv fails} -body {
    set run [run_with values_missing]
    file delete [file join $run spec values.csv]
    confirm $run
} -returnCodes error -match glob -result {*values.csv not found}

test values-header {a values.csv with another header fails} -body {
    set run [run_with values_header]
    set path [file join $run spec values.csv]
    write_text $path [string map {row,where,value {row,corner,value}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*does not start with the header*}

test values-short-line {a values.csv line with four fields fails} -body {
    set run [run_with values_short]
    set path [file join $run spec values.csv]
    write_text $path [string map {settling,tt,420.0,ns,layout settling,tt,420.0,ns} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*line 2 has 4 fields*}

# signoff writes a 3 sigma row as two values under one quoted place, mean
# plus and minus 3 sigma. No pair reads it, so both lines are passed over.
test values-quoted {a quoted statistic with two values under one place is read and passed over} -body {
    set values [coitile::confirm::read_values [file join $base spec values.csv]]
    list [dict exists $values offset] [dict exists $values offset_each]
} -result {0 1}

test values-quote-open {a quote left open fails} -body {
    set run [run_with values_quote_open]
    set path [file join $run spec values.csv]
    write_text $path [string map {{"tt, 3sigma of 40 samples"} {"tt, 3sigma of 40 samples}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*line 34 has unbalanced quotes: 'offset,"tt, 3sigma*}

test values-quote-stray {a quote inside a plain field fails} -body {
    set run [run_with values_quote_stray]
    set path [file join $run spec values.csv]
    write_text $path [string map {{offset_each,tt sample 3,} {offset_each,tt "sample" 3,}} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*has unbalanced quotes: 'offset_each,tt "sample" 3,*}

test values-crlf {a values.csv with CRLF line ends, as Python writes it, agrees} -body {
    set run [run_with values_crlf]
    set path [file join $run spec values.csv]
    write_text $path [string map [list \n \r\n] [read_text $path]]
    failures [confirm $run]
} -result {}

test values-text {a value that is not a number fails} -body {
    confirm [run_with values_text {{coupling ss_hot} small}]
} -returnCodes error -match glob -result {*value 'small' of coupling is not a number}

test values-nan {a value of nan fails} -body {
    confirm [run_with values_nan {{settling tt} nan}]
} -returnCodes error -match glob -result {*value 'nan' of settling is not a number}

test values-crossing-garbled {a garbled crossing line fails although crossings are dropped} -body {
    confirm [run_with values_crossing {{settling_ss_cold_low {ss_hot temp=-40 vdd=2.97}} slow}]
} -returnCodes error -match glob -result {*value 'slow' of settling_ss_cold_low*}

test values-repeated {a row given twice at a corner fails} -body {
    set run [run_with values_repeated]
    set path [file join $run spec values.csv]
    write_text $path "[read_text $path]\nsettling,tt,430.0,ns,layout"
    confirm $run
} -returnCodes error -match glob -result {*repeats settling at tt}

test values-unit {a slew in another unit fails} -body {
    set run [run_with values_unit]
    set path [file join $run spec values.csv]
    write_text $path [string map {settling_slew,tt,5.0,V/us settling_slew,tt,5.0,V/ns} [read_text $path]]
    confirm $run
} -returnCodes error -match glob -result {*gives settling_slew in V/ns, not V/us (needed at tt)}

test primary-zero {a primary figure of zero fails} -body {
    confirm [run_with primary_zero {{tail_current ss_hot} 0}]
} -returnCodes error -match glob -result {tail_current at ss_hot is 0*}

test slew-zero {a zero slew rate fails} -body {
    confirm [run_with slew_zero {{settling_slew ff_cold} 0.0}]
} -returnCodes error -match glob -result {settling at ff_cold: *slew is '0.0'*}

# SCRIPT
test script-agree {the script ends on the count of pairs that agree} -body {
    set output [exec tclsh $tool $base $model $limits]
    lindex [split $output \n] end
} -result {confirm: all 24 comparisons agree}

test script-disagree {the script prints every line and then fails} -body {
    set run [run_with script_disagree {{gain_error ss_hot} 0.52}]
    list [catch {exec tclsh $tool $run $model $limits} output] \
        [llength [lsearch -all [split $output \n] *PASS]] \
        [lsearch -inline [split $output \n] *FAIL] \
        [lindex [split $output \n] end]
} -match glob -result {1 19 {gain_error * ss_hot * 0.52 % * against * 0.39 % * difference 0.13 pp * FAIL} {confirm: 1 of 24 comparisons disagree}}

test script-samples {the script names every disagreeing sample} -body {
    set run [run_with script_samples {{offset_sample {tt sample 2}} 2.35 {offset_sample {tt sample 10}} 9.0}]
    list [catch {exec tclsh $tool $run $model $limits} output] \
        [lsearch -all -inline [split $output \n] offset_each_sample*] \
        [lindex [split $output \n] end]
} -match glob -result {1 {{offset_each_sample tt sample 2 * 2.35 mV * 3.85 mV * difference 1.5 mV * FAIL} {offset_each_sample tt sample 10 * 9 mV * 6.3 mV * difference 2.7 mV * FAIL  worst of 4 samples}} {confirm: 2 of 24 comparisons disagree}}

test script-missing {the script fails on a missing row with a message} -body {
    set run [run_with script_missing {{coupling tt} {}}]
    list [catch {exec tclsh $tool $run $model $limits} output] $output
} -match glob -result {1 {confirm: *has no row coupling (needed at tt)}}

cleanupTests
