# Runs every tests/*.test in its own interpreter of this tclsh
#
#   tclsh tests/all.tcl ?tcltest options, e.g. -match threshold-*?
#
# Tests named in tests/known_misses may fail without failing the run.

set here [file dirname [file normalize [info script]]]

# known misses
set misses [dict create]
set listing [file join $here known_misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# scratch folder for makeFile and friends
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tests-[pid]-[clock milliseconds]]
file mkdir $scratch

# Each test's outcome is read from tcltest's counters around the call, so
# a file that resets them in cleanupTests is still counted.
set recorder {
    rename ::tcltest::test ::tcltest::RecordedTest
    proc ::tcltest::test {name args} {
        variable numTests
        set passed $numTests(Passed)
        set failed $numTests(Failed)
        set skipped $numTests(Skipped)
        catch {uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]} result options
        if {$numTests(Failed) > $failed} {
            lappend ::outcomes $name failed
        } elseif {$numTests(Passed) > $passed} {
            lappend ::outcomes $name passed
        } elseif {$numTests(Skipped) > $skipped} {
            lappend ::outcomes $name skipped
        }
        return -options $options $result
    }
    proc exit {args} {
        return -code error -errorcode {ALLTESTS EXIT} "exit called"
    }
}

set outcomes {}
set total(passed) 0
set total(failed) 0
set total(skipped) 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    set child [interp create]
    $child eval [list set ::argv {}]
    $child eval [list set ::argv0 $file]
    $child eval {package require tcltest}
    $child eval [list ::tcltest::configure -testdir $here -tmpdir $scratch {*}$argv]
    $child eval {set ::tcltest::testSingleFile false}
    $child eval [list set ::outcomes {}]
    $child eval $recorder
    set code [catch {$child eval [list source $file]} message options]
    set results [$child eval {set ::outcomes}]
    interp delete $child

    if {$code && [dict get $options -errorcode] ne {ALLTESTS EXIT}} {
        puts "$tail: error outside a test: $message"
        lappend results $tail failed
    }
    set counts [dict create passed 0 failed 0 skipped 0]
    foreach {name outcome} $results {
        dict incr counts $outcome
        incr total($outcome)
        lappend outcomes $name $outcome
    }
    set line "$tail: [dict get $counts passed] passed, [dict get $counts failed] failed"
    if {[dict get $counts skipped]} {
        append line ", [dict get $counts skipped] skipped"
    }
    puts $line
}
file delete -force $scratch

# failures against the list
set unlisted {}
set ran [dict create]
foreach {name outcome} $outcomes {
    dict set ran $name $outcome
    if {$outcome eq "failed"} {
        if {[dict exists $misses $name]} {
            puts "listed miss: $name ([dict get $misses $name])"
        } else {
            lappend unlisted $name
        }
    }
}
dict for {name reason} $misses {
    if {![dict exists $ran $name]} {
        puts "listed miss did not run: $name"
    } elseif {[dict get $ran $name] eq "passed"} {
        puts "listed miss now passes, take it off tests/known_misses: $name"
    }
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
if {$total(passed) + $total(failed) == 0} {
    puts "no test ran"
}

if {$total(skipped)} {
    puts "$total(skipped) skipped"
}
puts "$total(passed) passed, $total(failed) failed"
exit [expr {[llength $unlisted] || $total(passed) + $total(failed) == 0}]
