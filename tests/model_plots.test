# Tests of the model plots' normal distribution, runs and figure lines

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model plots.tcl]

proc case {name} {
    global cases
    return [file join $cases model_plots_$name.txt]
}

proc log {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Normal distribution

test model-plots-phi-zero {the middle is one half} -body {
    near [plots::phi 0] 0.5 1e-7
} -result 1

test model-plots-phi-one {one sigma above} -body {
    near [plots::phi 1] 0.841345 1e-6
} -result 1

test model-plots-phi-minus-one {one sigma below} -body {
    near [plots::phi -1] 0.158655 1e-6
} -result 1

test model-plots-phi-two {two sigma either side} -body {
    list [near [plots::phi 2] 0.977250 1e-6] [near [plots::phi -2] 0.022750 1e-6]
} -result {1 1}

test model-plots-phi-tail {three sigma below} -body {
    near [plots::phi -3] 0.0013499 1e-7
} -result 1

test model-plots-phi-garbled {a word fails} -body {
    plots::phi one
} -returnCodes error -result {phi needs a number, not "one"}

test model-plots-probability-above {one sigma over the threshold} -body {
    near [plots::probability 25.0 22.5 2.5] 0.841345 1e-6
} -result 1

test model-plots-probability-below {two sigma under the threshold} -body {
    near [plots::probability 18.5 22.5 2.0] 0.022750 1e-6
} -result 1

test model-plots-probability-zero-sigma {a sigma of zero fails} -body {
    plots::probability 20 22.5 0
} -returnCodes error -result {sigma must be a positive number, not "0"}

test model-plots-probability-garbled {a threshold that is no number fails} -body {
    plots::probability 20 nan 2
} -returnCodes error -result {the threshold must be a number, not "nan"}

test model-plots-curve-span {rows from 0 to the end} -body {
    set rows [plots::contrast_curve 20 30 2 4 60 0.5]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0]
} -result {121 0.0 60.0}

test model-plots-curve-on-lower {ON at its threshold, OFF 2.5 sigma under its own} -body {
    lassign [lindex [plots::contrast_curve 20 30 2 4 60 0.5] 40] contrast on off
    list $contrast [near $on 0.5 1e-7] [near $off 0.0062097 1e-6]
} -result {20.0 1 1}

test model-plots-curve-off-lower {OFF at its threshold, ON 2.5 sigma under its own} -body {
    lassign [lindex [plots::contrast_curve 30 20 4 2 60 0.5] 40] contrast on off
    list $contrast [near $on 0.0062097 1e-6] [near $off 0.5 1e-7]
} -result {20.0 1 1}

# Runs

test model-plots-run-order {outputs come in the order of the commands} -body {
    set outputs [plots::run_all {
        {sh -c "sleep 0.3; echo first"}
        {sh -c "echo second"}
        {sh -c "echo third"}
    } 2]
    lmap output $outputs {string trim $output}
} -result {first second third}

test model-plots-run-limit {no more than the limit run at once} -setup {
    set folder [file join [temporaryDirectory] model-plots-limit]
    file delete -force $folder
    file mkdir $folder
} -body {
    set commands {}
    foreach index {1 2 3 4 5} {
        lappend commands [list sh -c "mkdir $folder/running$index;\
            ls -d $folder/running* | wc -l; sleep 0.2; rmdir $folder/running$index"]
    }
    set counts [lmap output [plots::run_all $commands 2] {string trim $output}]
    expr {[lindex [lsort -integer $counts] end] <= 2}
} -cleanup {
    file delete -force $folder
} -result 1

test model-plots-run-failed {a command that fails fails the run, with its output} -body {
    plots::run_all {{sh -c "echo fine"} {sh -c "echo stopped here; exit 3"}} 3
} -returnCodes error -match glob -result {*failed:*stopped here*}

test model-plots-run-missing {a missing model fails} -body {
    plots::run_all {{/nonexistent/model_tb +run=contrast}} 3
} -returnCodes error -match glob -result {/nonexistent/model_tb: *}

test model-plots-run-no-limit {a limit of no runs fails} -body {
    plots::run_all {{sh -c "echo fine"}} 0
} -returnCodes error -result {the limit must be a count of at least 1, not "0"}

# Flicker figures

test model-plots-flicker-known {a finished run at 50% and 1 nA} -body {
    plots::flicker_figures [log flicker]
} -result {on_per_half 4.5000 off_per_half 4.0000 on_falling 0 off_rising 0}

test model-plots-flicker-stopped {a run that stopped fails} -body {
    plots::flicker_figures [log flicker_stopped]
} -returnCodes error -result {no on_per_half in the log}

test model-plots-flicker-garbled {an infinite count fails} -body {
    plots::flicker_figures [log flicker_garbled]
} -returnCodes error -result {on_per_half is not a number in the log: "inf"}

test model-plots-flicker-fraction {a fraction of an event fails} -body {
    plots::flicker_figures [log flicker_fraction]
} -returnCodes error -result {off_rising is not a count in the flicker log: 1.5}

test model-plots-flicker-empty {an empty log fails} -body {
    plots::flicker_figures ""
} -returnCodes error -result {no on_per_half in the log}

# Contrast figures

test model-plots-contrast-known {both thresholds of a finished run} -body {
    plots::contrast_figures [log contrast]
} -result {step_on_pct 22.646 step_off_pct 20.273}

test model-plots-contrast-stopped {a run that stopped before OFF fails} -body {
    plots::contrast_figures [log contrast_stopped]
} -returnCodes error -result {no step_off_pct in the log}

test model-plots-contrast-outside {a threshold at the end of the plot fails} -body {
    plots::contrast_figures [log contrast_outside]
} -returnCodes error -result {step_on_pct is 60.000%, outside the plotted 0 to 60%}

cleanupTests
