# Figures of the sequencer's flow, from its own reports and logs

namespace eval flow {
    variable corners {slow fast}
}

# Reading

proc flow::Read {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "cannot read $path: $text"
    }
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# Lines that carry a key, each of which must match the pattern with one
# group. Returns the groups in order.
proc flow::Values {path key pattern what} {
    set values {}
    foreach line [split [Read $path] \n] {
        if {[string first $key $line] < 0} {
            continue
        }
        if {![regexp $pattern [string trim $line] -> value]} {
            error "unreadable $what line in [file tail $path]: \"[string trim $line]\""
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "no $what line in [file tail $path]"
    }
    return $values
}

proc flow::Count {path key pattern what} {
    set count [lindex [Values $path $key $pattern $what] end]
    scan $count %d value
    return $value
}

# Timing

# Worst slack in ns of an OpenSTA report from report_worst_slack: side max
# is setup, min is hold. INF, written where no path is constrained, fails.
proc flow::slack {path side} {
    if {$side ni {max min}} {
        error "side must be max or min, not \"$side\""
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [Values $path "worst slack $side" "^worst slack $side ($number)\$" \
        "worst slack $side"]
    if {[llength $values] > 1} {
        error "[llength $values] worst slack $side lines in [file tail $path]"
    }
    return [expr {double([lindex $values 0])}]
}

# The least of a dict of slacks by corner
proc flow::worst {slacks} {
    if {![dict size $slacks]} {
        error "no corner to take the worst of"
    }
    return [tcl::mathfunc::min {*}[dict values $slacks]]
}

# Violations

# Violations left by the detailed router's last pass. A log without the
# router's closing line is from a run that stopped.
proc flow::route_violations {path} {
    set count [Count $path DRT-0199 {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} \
        "route violations"]
    if {[string first {[INFO DRT-0198] Complete detail routing.} [Read $path]] < 0} {
        error "detailed routing never completed in [file tail $path]"
    }
    return $count
}

# Nets that break the antenna rules in the last check. Each net is counted
# once, however many of its pins it breaks.
proc flow::antenna_violations {path} {
    return [Count $path ANT-0002 {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} \
        "antenna net violations"]
}

# Errors in a KLayout DRC log of the kit's deck
proc flow::drc_errors {path} {
    set values [Values $path "Number of DRC errors" {^Number of DRC errors: ([0-9]+)$} \
        "DRC error count"]
    if {[llength $values] > 1} {
        error "[llength $values] DRC error counts in [file tail $path]"
    }
    scan [lindex $values 0] %d count
    return $count
}

# Figures of a finished run: worst setup and hold slack over the corners,
# and every violation counted by the router, the antenna check and DRC.
proc flow::figures {reports logs} {
    variable corners
    set setup [dict create]
    set hold [dict create]
    foreach corner $corners {
        set report [file join $reports timing_$corner.rpt]
        dict set setup $corner [slack $report max]
        dict set hold $corner [slack $report min]
    }
    set route [file join $logs 5_2_route.log]
    set violations [expr {
        [route_violations $route] + [antenna_violations $route]
        + [drc_errors [file join $logs 6_drc.log]]
    }]
    dict create setup_slack_ns [worst $setup] hold_slack_ns [worst $hold] \
        violations $violations
}
