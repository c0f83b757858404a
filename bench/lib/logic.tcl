# Figures of the sequencer's benches, from their simulation logs

namespace eval logic {}

proc logic::load {path} {
    if {![file isfile $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The count on the one line "name = N" of a log. Any other line that begins
# with the name is garbled, and a log without the line ended early.
proc logic::figure {path name} {
    set values {}
    foreach line [split [load $path] \n] {
        set line [string trimright $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
            error "garbled figure line in [file tail $path]: \"$line\""
        }
        lappend values $value
    }
    switch [llength $values] {
        0 {
            error "no \"$name = N\" line in [file tail $path], so the simulation did not finish"
        }
        1 {
            return [lindex $values 0]
        }
        default {
            error "$name is printed [llength $values] times in [file tail $path]"
        }
    }
}

# Both figures of the sequencer bench. Wrong values in the reset test count
# with the failures of the Verilator bench.
proc logic::results {bench_log reset_log} {
    set failures [expr {[figure $bench_log failures] + [figure $reset_log failures]}]
    set unknown [figure $reset_log unknown_outputs]
    return [dict create failures $failures unknown_outputs $unknown]
}

# Plusargs of a model corner, one +name=value a line, with # comments
proc logic::plusargs {path} {
    if {![file isfile $path]} {
        error "no plusargs file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set arguments {}
    foreach line $lines {
        regsub {(^|\s)#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\+[A-Za-z_][A-Za-z0-9_]*=\S+$} $line]} {
            error "garbled plusarg in [file tail $path]: \"$line\""
        }
        lappend arguments $line
    }
    if {![llength $arguments]} {
        error "no plusargs in [file tail $path]"
    }
    return $arguments
}
