# Tests of the wrdata reader and the generic measurements

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib waves.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc near_list {as bs {tolerance 1e-9}} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a $as b $bs {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

# A record of the columns given, with times in us
proc write_record {name names columns} {
    set path [file join [temporaryDirectory] $name]
    set times [lmap t [lindex $columns 0] {expr {$t * 1e-6}}]
    waves::write $path $names [lreplace $columns 0 0 $times]
}

# Reading

test read-ngspice {a record as ngspice writes it, breakpoint rows kept} -body {
    set wave [waves::read [file join $cases ngspice_record.txt]]
    list [waves::names $wave] [llength [waves::column $wave time]] \
        [lindex [waves::column $wave req_off] end]
} -result {{time iph req_on req_off} 6 -1.25000000e-03}

test read-round-trip {write then read gives the values back} -body {
    set path [write_record round.txt {time a b} {{0 1 2 3} {0.5 -1e-9 2.25 7} {1 2 3 4}}]
    set wave [waves::read $path]
    list [near_list [waves::column $wave time] {0 1e-6 2e-6 3e-6} 1e-18] \
        [near_list [waves::column $wave a] {0.5 -1e-9 2.25 7} 1e-15]
} -cleanup {
    file delete $path
} -result {1 1}

test read-missing {a missing file fails} -body {
    waves::read [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {no waveform file *no_such_record.txt}

test read-folder {a path that cannot be read fails} -body {
    waves::read $cases
} -returnCodes error -match glob -result {cannot read *}

test read-empty {an empty file fails} -body {
    waves::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-header-only {a header with no rows fails} -body {
    waves::read [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*has 0 rows of data*}

test read-no-header {rows with no header fail} -body {
    waves::read [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*has no header*}

test read-ragged {a short row fails} -body {
    waves::read [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt line 3 has 2 fields, the header has 3}

test read-garbled {a field that is not a number fails} -body {
    waves::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 3: iph is not a number (1.0000#000e-09)}

test read-nan {nan fails} -body {
    waves::read [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 3: vpr is not a number (nan)}

test read-inf {inf and an overflow fail} -body {
    set path [makeFile "time a\n0 1\n1 inf\n" inf.txt]
    set first [catch {waves::read $path} message]
    set path [makeFile "time a\n0 1\n1 1e999\n" overflow.txt]
    list $first $message [catch {waves::read $path} message] $message
} -match glob -result {1 {*a is not a number (inf)} 1 {*a is not a number (1e999)}}

test read-hex {hex and octal-looking integers fail} -body {
    set path [makeFile "time a\n0 1\n1 0x10\n" hex.txt]
    set first [catch {waves::read $path}]
    set path [makeFile "time a\n0 1\n1 010\n" octal.txt]
    list $first [catch {waves::read $path}]
} -result {1 1}

test read-one-row {a single row fails} -body {
    waves::read [makeFile "time a\n0 1\n" one_row.txt]
} -returnCodes error -match glob -result {*has 1 rows of data, at least two are needed}

test read-time-back {time going back fails} -body {
    waves::read [file join $cases time_back.txt]
} -returnCodes error -match glob -result {*time goes back*}

test read-not-time {a first column other than time fails} -body {
    waves::read [makeFile "frequency a\n0 1\n1 2\n" frequency.txt]
} -returnCodes error -match glob -result {*has no header of names starting with time*}

test read-twice {a name given twice fails} -body {
    waves::read [makeFile "time a a\n0 1 2\n1 2 3\n" twice.txt]
} -returnCodes error -match glob -result {*names column a twice}

test column-missing {a missing column fails and names it} -body {
    waves::column [waves::read [file join $cases ngspice_record.txt]] vpr
} -returnCodes error -match glob -result {*has no column vpr (it has time, iph, req_on, req_off)}

test write-length {columns of unequal length are refused} -body {
    waves::write [file join [temporaryDirectory] unequal.txt] {time a} {{0 1 2} {0 1}}
} -returnCodes error -result {column a has 2 values, time has 3}

# Crossings

test crossings-triangle {rises and falls of a triangle, interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [waves::crossings $times $values 0.5 rise] \
        [waves::crossings $times $values 0.5 fall] \
        [waves::crossings $times $values 0.5 both]
} -result {{0.25 2.25} {1.75 3.75} {0.25 1.75 2.25 3.75}}

test crossings-level {a row on the level counts as reached, and rises and falls alternate} -body {
    set times {0 1 2 3 4 5}
    set values {0.0 1.0 2.0 1.0 0.0 1.0}
    list [waves::crossings $times $values 1.0 rise] [waves::crossings $times $values 1.0 fall]
} -result {{1.0 5.0} 3.0}

test crossings-touch {touching the level from below and leaving it is a rise and a fall} -body {
    list [waves::crossings {0 1 2} {0.0 1.0 0.0} 1.0 rise] \
        [waves::crossings {0 1 2} {0.0 1.0 0.0} 1.0 fall]
} -result {1.0 1.0}

test crossings-breakpoint {a step between two rows at one time crosses at that time} -body {
    waves::crossings {0 1 1 2} {0 0 3 3} 1.5 rise
} -result 1.0

test crossings-none {a signal that stays below has no crossing} -body {
    waves::crossings {0 1 2} {0 0.4 0.2} 0.5 both
} -result {}

test crossings-direction {an unknown direction fails} -body {
    waves::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {crossing direction up is not rise, fall or both}

test pwl {a piecewise-linear signal, held flat outside its points} -body {
    waves::pwl {1 0.0 3 4.0 4 4.0} {0 1 2 3.5 5}
} -result {0.0 0.0 2.0 4.0 4.0}

test within {times inside a span, ends included} -body {
    waves::within {1 2 3 4 5} 2 4
} -result {2 3 4}

# Values at a time, means and extremes

test at-interpolates {linear interpolation between rows, ends included} -body {
    set times {0 1 3}
    set values {0.0 2.0 -2.0}
    list [waves::at $times $values 0.5] [waves::at $times $values 2] \
        [waves::at $times $values 0] [waves::at $times $values 3]
} -result {1.0 0.0 0.0 -2.0}

test at-breakpoint {at a repeated time the later row is taken} -body {
    waves::at {0 1 1 2} {0 5 7 7} 1
} -result 7

test at-outside {a time outside the record fails} -body {
    waves::at {0 1 2} {0 1 2} 2.5
} -returnCodes error -result {time 2.5 is outside the record, 0 to 2 s}

test at-before {a time before the record fails} -body {
    waves::at {0 1 2} {0 1 2} -1e-9
} -returnCodes error -match glob -result {time -1e-9 is outside the record*}

test mean-ramp {mean of a ramp over a span between rows} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 3 4}
    list [waves::mean $times $values 0.5 3.5] [waves::mean $times $values 0 4]
} -result {2.0 2.0}

test mean-step {mean of a step is weighted by time} -body {
    waves::mean {0 1 1 4} {0 0 4 4} 0 4
} -result 3.0

test mean-empty {an empty span fails} -body {
    waves::mean {0 1 2} {0 1 2} 1 1
} -returnCodes error -result {mean over an empty span, 1 to 1 s}

test mean-outside {a span past the record fails} -body {
    waves::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {time 3 is outside the record*}

test extreme-ends {extremes include interpolated ends and inner rows} -body {
    set times {0 1 2 3}
    set values {0 4 -1 2}
    list [waves::extreme $times $values 0.5 2.5 max] [waves::extreme $times $values 0.5 2.5 min] \
        [waves::extreme $times $values 2.5 3 max]
} -result {4 -1 2}

# Time above a level

test time-above-pulse {a rectangular pulse counts its width, and the ramps at their crossings} -body {
    # a pulse to 4 from 1 to 3, edges of 1, a level of 1: crossings at 1.25 and 3.75
    set times {0 1 2 3 4 6}
    set values {0 0 4 4 0 0}
    list [near [waves::time_above $times $values 1 0 6] 2.5] \
        [near [waves::time_above $times $values 1 2.5 6] 1.25] \
        [near [waves::time_above $times $values 5 0 6] 0]
} -result {1 1 1}

test time-above-repeated-rows {a breakpoint written twice adds nothing} -body {
    waves::time_above {0 1 1 2} {3 3 0 0} 1 0 2
} -result 1.0

test time-above-step {a step at a breakpoint counts from the breakpoint} -body {
    waves::time_above {0 1 1 3} {0 0 2 2} 1 0 3
} -result 2.0

test time-above-ends {the span's ends are interpolated} -body {
    near [waves::time_above {0 4} {0 4} 1 2 4] 2.0
} -result 1

test time-above-empty {an empty span fails} -body {
    waves::time_above {0 1 2} {0 1 2} 1 1 1
} -returnCodes error -result {time above a level over an empty span, 1 to 1 s}

test time-above-outside {a span past the record fails} -body {
    waves::time_above {0 1 2} {0 1 2} 1 1 3
} -returnCodes error -match glob -result {time 3 is outside the record*}

# Plateau edges

# Rows every step us to stop us, with the given extra times added
proc rows {stop step extra} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-9} {incr i} {
        lappend times [expr {$i * $step}]
    }
    lsort -real [concat $times $extra]
}

test plateau-step-up-down {a twofold step up and back, edges at their last flat rows} -body {
    set times [rows 100 0.5 {}]
    set values [waves::pwl {0 1e-9 10 1e-9 11 2e-9 60 2e-9 61 1e-9} $times]
    set edges [waves::plateau_edges $times $values 1e-3]
    list [llength $edges] [lindex $edges 0 0] [lindex $edges 0 1] \
        [lindex $edges 1 0] [lindex $edges 1 1]
} -result {2 10.0 1 60.0 -1}

test plateau-steps-levels {plateau steps give the levels on both sides} -body {
    set times [rows 100 0.5 {}]
    set values [waves::pwl {0 1e-9 10 1e-9 11 2e-9 60 2e-9 61 1e-9} $times]
    lmap step [waves::plateau_steps $times $values 1e-3] {
        list [dict get $step initial] [dict get $step final]
    }
} -result {{1e-9 2e-9} {2e-9 1e-9}}

test plateau-last-flat-row {the edge is the last row inside the band, not the first outside} -body {
    # rows at 10.0 and 10.0004 are within 1e-3 of 1, the row at 10.002 is not
    set times {0 5 10 10.0004 10.002 10.5 11 20 30}
    set values [waves::pwl {0 1 10 1 11 2} $times]
    waves::plateau_edges $times $values 1e-3
} -result {{10.0004 1}}

test plateau-short-steps {ngspice's short steps after a breakpoint do not split a ramp} -body {
    # The steps restart from 1 ps at the ramp's corner and again in its
    # middle, where another source's breakpoint would fall. Consecutive rows
    # there differ by less than the band, which a row-to-row test for
    # flatness takes as a new plateau and a second edge.
    set extra {}
    foreach corner {10.0 10.5} {
        set dt 1e-6
        set t $corner
        while {$t < $corner + 0.25} {
            set t [expr {$t + $dt}]
            lappend extra $t
            set dt [expr {2 * $dt}]
        }
    }
    set times [rows 50 0.5 $extra]
    set values [waves::pwl {0 1 10 1 11 2} $times]
    set edges [waves::plateau_edges $times $values 1e-3]
    list [llength $edges] [lindex $edges 0 1] \
        [expr {[lindex $edges 0 0] >= 10.0 && [lindex $edges 0 0] <= 10.001}]
} -result {1 1 1}

test plateau-dense-rows {rows far denser than the ramp's band crossing do not split it} -body {
    # 1 ns rows through a 1 us ramp of 0.5%, whose band of 2e-4 takes 40 rows
    set extra {}
    for {set i 1} {$i < 1200} {incr i} {
        lappend extra [expr {20 + $i * 0.001}]
    }
    set times [rows 60 0.5 $extra]
    set values [waves::pwl {0 2.0 20 2.0 21 2.01} $times]
    set edges [waves::plateau_edges $times $values 2e-4]
    list [llength $edges] [lindex $edges 0 1] \
        [expr {[lindex $edges 0 0] >= 20.0 && [lindex $edges 0 0] <= 20.05}]
} -result {1 1 1}

test plateau-settling {an exponential settle after a step is one edge} -body {
    set times [rows 200 0.05 {}]
    set values [lmap t $times {
        expr {$t < 20 ? 0.5 : 0.5 + 0.01 * (1 - exp(-($t - 20) / 2.0))}
    }]
    set edges [waves::plateau_edges $times $values 1e-4]
    list [llength $edges] [lindex $edges 0 1] [near [lindex $edges 0 0] 20.0 0.051]
} -result {1 1 1}

test plateau-flat {a flat record has no edge, nor does a change inside the band} -body {
    set times [rows 10 1 {}]
    list [waves::plateau_edges $times [lrepeat [llength $times] 2.0] 1e-3] \
        [waves::plateau_edges $times [waves::pwl {0 2.0 5 2.0015 10 2.0015} $times] 1e-3]
} -result {{} {}}

test plateau-pulse {a pulse that returns gives a rise and a fall} -body {
    set times [rows 40 0.5 {}]
    set values [waves::pwl {0 1 10 1 10.5 3 20 3 20.5 1} $times]
    waves::plateau_edges $times $values 1e-2
} -result {{10.0 1} {20.0 -1}}

test plateau-rel {the tolerance must be a positive number} -body {
    waves::plateau_edges {0 1} {1 1} 0
} -returnCodes error -result {plateau tolerance 0 is not a positive number}

cleanupTests
