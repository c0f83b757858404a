# Tests of the sequencer bench's figure lines and plusargs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib logic.tcl]

proc case {name} {
    file join $::cases logic_$name.txt
}

# figure lines

test logic-figure-known {failures from a finished Verilator log} -body {
    logic::figure [case bench] failures
} -result 3

test logic-figure-reset {both figures of a finished reset log} -body {
    list [logic::figure [case reset] failures] [logic::figure [case reset] unknown_outputs]
} -result {1 2}

test logic-results-known {failures of both logs add up} -body {
    logic::results [case bench] [case reset]
} -result {failures 4 unknown_outputs 2}

test logic-results-swapped {logs given in the wrong order fail} -body {
    logic::results [case reset] [case bench]
} -returnCodes error -result {no "unknown_outputs = N" line in logic_bench.txt, so the simulation did not finish}

test logic-figure-missing-file {a log that was never written fails} -body {
    logic::figure [case nosuch] failures
} -returnCodes error -match glob -result {no log at */logic_nosuch.txt}

test logic-figure-garbled {a count that is not a whole number fails} -body {
    logic::figure [case garbled] failures
} -returnCodes error -result {garbled figure line in logic_garbled.txt: "failures = 1.5"}

test logic-figure-fused {a figure line without its spaces fails} -body {
    logic::figure [case fused] failures
} -returnCodes error -result {garbled figure line in logic_fused.txt: "failures=0"}

test logic-figure-unfinished {a simulation that stopped before its final line fails} -body {
    logic::figure [case unfinished] failures
} -returnCodes error -result {no "failures = N" line in logic_unfinished.txt, so the simulation did not finish}

test logic-figure-absent {a figure that the log does not print fails} -body {
    logic::figure [case bench] unknown_outputs
} -returnCodes error -result {no "unknown_outputs = N" line in logic_bench.txt, so the simulation did not finish}

test logic-figure-twice {a figure printed twice fails} -body {
    logic::figure [case twice] failures
} -returnCodes error -result {failures is printed 2 times in logic_twice.txt}

test logic-figure-empty {an empty log fails} -body {
    logic::figure [file join $cases empty.txt] failures
} -returnCodes error -result {no "failures = N" line in empty.txt, so the simulation did not finish}

# plusargs

test logic-plusargs-known {comments and blank lines are dropped} -body {
    logic::plusargs [case args]
} -result {+contrast=0.2 +tau_pr=5e-6 +refractory=3e-6}

test logic-plusargs-missing {a missing file fails} -body {
    logic::plusargs [case noargs]
} -returnCodes error -match glob -result {no plusargs file at */logic_noargs.txt}

test logic-plusargs-garbled {a line that is not +name=value fails} -body {
    logic::plusargs [case args_garbled]
} -returnCodes error -result {garbled plusarg in logic_args_garbled.txt: "+tau_pr 5e-6"}

test logic-plusargs-empty {a file of comments only fails} -body {
    logic::plusargs [case args_empty]
} -returnCodes error -result {no plusargs in logic_args_empty.txt}

cleanupTests
