# Tests of the flow bench's reading of timing reports and route and DRC logs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib flow.tcl]

proc case {name} {
    global cases
    return [file join $cases flow_$name.txt]
}

# A finished run's reports and logs, from the cases given
proc run {name slow fast route drc} {
    set folder [file join [temporaryDirectory] flow-$name]
    file delete -force $folder
    file mkdir [file join $folder reports] [file join $folder logs]
    foreach {from to} [list $slow reports/timing_slow.rpt $fast reports/timing_fast.rpt \
            $route logs/5_2_route.log $drc logs/6_drc.log] {
        if {$from ne ""} {
            file copy [case $from] [file join $folder {*}[split $to /]]
        }
    }
    return $folder
}

proc figures {folder} {
    flow::figures [file join $folder reports] [file join $folder logs]
}

# Slack

test flow-slack-setup {setup is the max line} -body {
    flow::slack [case timing_slow] max
} -result 6.01

test flow-slack-hold {hold is the min line} -body {
    flow::slack [case timing_slow] min
} -result 0.312

test flow-slack-negative {a violated slack keeps its sign} -body {
    list [flow::slack [case timing_negative] max] [flow::slack [case timing_negative] min]
} -result {-0.25 -0.031}

test flow-slack-unconstrained {INF, where no path is constrained, fails} -body {
    flow::slack [case timing_unconstrained] max
} -returnCodes error -result {unreadable worst slack max line in flow_timing_unconstrained.txt: "worst slack max INF"}

test flow-slack-garbled {a value that is no number fails} -body {
    flow::slack [case timing_garbled] max
} -returnCodes error -result {unreadable worst slack max line in flow_timing_garbled.txt: "worst slack max 6.0.10"}

test flow-slack-absent {a report without the hold line fails} -body {
    flow::slack [case timing_no_hold] min
} -returnCodes error -result {no worst slack min line in flow_timing_no_hold.txt}

test flow-slack-twice {a report with two setup lines fails} -body {
    flow::slack [case timing_twice] max
} -returnCodes error -result {2 worst slack max lines in flow_timing_twice.txt}

test flow-slack-missing {a missing report fails} -body {
    flow::slack [case timing_typical] max
} -returnCodes error -match glob -result {no report */tests/cases/flow_timing_typical.txt}

test flow-slack-empty {an empty report fails} -body {
    flow::slack [file join $cases empty.txt] max
} -returnCodes error -match glob -result {*/tests/cases/empty.txt is empty}

test flow-slack-side {a side other than max or min fails} -body {
    flow::slack [case timing_slow] setup
} -returnCodes error -result {side must be max or min, not "setup"}

# Worst over the corners

test flow-worst-first {the least slack comes first} -body {
    flow::worst {slow -0.2 fast 0.3}
} -result -0.2

test flow-worst-second {the least slack comes second} -body {
    flow::worst {slow 0.3 fast -0.2}
} -result -0.2

test flow-worst-none {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no corner to take the worst of}

# Route and antenna violations

test flow-route-last {the router's last pass counts, not its first} -body {
    flow::route_violations [case route]
} -result 3

test flow-route-stopped {a router that never completed fails} -body {
    flow::route_violations [case route_stopped]
} -returnCodes error -result {detailed routing never completed in flow_route_stopped.txt}

test flow-route-garbled {an unreadable count fails} -body {
    flow::route_violations [case route_garbled]
} -returnCodes error -result {unreadable route violations line in flow_route_garbled.txt: "[INFO DRT-0199]   Number of violations = some."}

test flow-route-absent {a log without a count fails} -body {
    flow::route_violations [case drc]
} -returnCodes error -result {no route violations line in flow_drc.txt}

test flow-antenna-last-nets {the last check's nets count, not its pins or an earlier check} -body {
    flow::antenna_violations [case route]
} -result 2

test flow-antenna-garbled {an unreadable antenna count fails} -body {
    flow::antenna_violations [case route_garbled]
} -returnCodes error -result {unreadable antenna net violations line in flow_route_garbled.txt: "[INFO ANT-0002] Found no net violations."}

test flow-antenna-absent {a log without an antenna check fails} -body {
    flow::antenna_violations [case route_stopped]
} -returnCodes error -result {no antenna net violations line in flow_route_stopped.txt}

# DRC

test flow-drc-total {the deck's own total counts} -body {
    flow::drc_errors [case drc]
} -result 4

test flow-drc-stopped {a run that stopped before its total fails} -body {
    flow::drc_errors [case drc_stopped]
} -returnCodes error -result {no DRC error count line in flow_drc_stopped.txt}

test flow-drc-garbled {an unreadable total fails} -body {
    flow::drc_errors [case drc_garbled]
} -returnCodes error -result {unreadable DRC error count line in flow_drc_garbled.txt: "Number of DRC errors: one"}

test flow-drc-missing {a missing log fails} -body {
    flow::drc_errors [case drc_typical]
} -returnCodes error -match glob -result {no report */flow_drc_typical.txt}

# Figures of a run

test flow-figures-known {setup worst at slow, hold worst at fast, violations summed} -body {
    figures [run known timing_slow timing_fast route drc]
} -result {setup_slack_ns 6.01 hold_slack_ns 0.096 violations 9}

test flow-figures-swapped {the corners' reports swapped give the same worst} -body {
    figures [run swapped timing_fast timing_slow route drc]
} -result {setup_slack_ns 6.01 hold_slack_ns 0.096 violations 9}

test flow-figures-violated {a negative slack at one corner is the worst} -body {
    figures [run violated timing_fast timing_negative route drc]
} -result {setup_slack_ns -0.25 hold_slack_ns -0.031 violations 9}

test flow-figures-no-corner {a run without the fast corner's report fails} -body {
    figures [run no-corner timing_slow "" route drc]
} -returnCodes error -match glob -result {no report */reports/timing_fast.rpt}

test flow-figures-no-drc {a run without its DRC log fails} -body {
    figures [run no-drc timing_slow timing_fast route ""]
} -returnCodes error -match glob -result {no report */logs/6_drc.log}

test flow-figures-stopped-route {a run whose router stopped fails} -body {
    figures [run stopped-route timing_slow timing_fast route_stopped drc]
} -returnCodes error -result {detailed routing never completed in 5_2_route.log}

cleanupTests
