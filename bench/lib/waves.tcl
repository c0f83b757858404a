# Waveform records written by ngspice's wrdata, and measurements on them

namespace eval waves {
    namespace export read write pwl is_number column names crossings at mean within \
        extreme time_above plateau_edges plateau_steps
}

# Reading
#
# A record is a header line of names, the first being time, and rows of
# numbers. ngspice writes each breakpoint twice, so equal consecutive times
# are kept. Anything else that is not a plain decimal number (nan, inf, hex,
# a word) makes the record unreadable rather than quietly wrong.
proc waves::read {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        error "cannot read $path: $text"
    }
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    # header
    set lines [split $text \n]
    set index 0
    while {[string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    set header [lindex $lines $index]
    if {[catch {llength $header}] || [lindex $header 0] ne "time"} {
        error "$path has no header of names starting with time\
            (line [expr {$index + 1}]: [Clip $header])"
    }
    set names [list {*}$header]
    set width [llength $names]
    foreach name $names {
        if {[llength [lsearch -exact -all $names $name]] > 1} {
            error "$path names column $name twice"
        }
    }

    # rows
    set first [expr {$index + 1}]
    set body [lrange $lines $first end]
    set text [join $body \n]
    set plain [expr {[regexp {^[-+.0-9eE \t\r\n]*$} $text]
        && ![regexp {(?:^|\s)[-+]?0[0-9]+(?=\s|$)} $text]}]
    set rows {}
    set number $first
    foreach line $body {
        incr number
        if {[string is space $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != $width} {
            if {![string is integer $count]} {
                set count "unparsable"
            }
            error "$path line $number has $count fields, the header has $width"
        }
        if {!$plain || [catch {::tcl::mathop::+ {*}$line} sum]
                || $sum != $sum || abs($sum) == Inf} {
            CheckFields "$path line $number" $names $line
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path has [llength $rows] rows of data, at least two are needed"
    }

    # columns
    set columns [dict create]
    for {set k 0} {$k < $width} {incr k} {
        dict set columns [lindex $names $k] \
            [lsearch -all -inline -subindices -index $k $rows *]
    }

    # time order
    set times [dict get $columns time]
    set previous [lindex $times 0]
    set row 0
    foreach t $times {
        if {$t < $previous} {
            error "$path: time goes back from $previous to $t at row [expr {$row + 1}]"
        }
        set previous $t
        incr row
    }
    return [dict create path $path names $names columns $columns]
}

# Names the first field of a row that is not a number
proc waves::CheckFields {where names line} {
    foreach name $names field $line {
        if {![is_number $field]} {
            error "$where: $name is not a number ([Clip $field])"
        }
    }
}

# A finite decimal number. An integer with a leading zero is refused,
# because Tcl's expr would read it as octal.
proc waves::is_number {text} {
    return [expr {
        [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
        && ![regexp {^[-+]?0[0-9]+$} $text]
        && abs($text) != Inf
    }]
}

proc waves::Clip {text} {
    set text [string trim $text]
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}

# Writing, in the same layout as ngspice, for tests and derived records
proc waves::write {path names columns} {
    if {[llength $names] != [llength $columns]} {
        error "[llength $names] names for [llength $columns] columns"
    }
    set length [llength [lindex $columns 0]]
    foreach name $names column $columns {
        if {[llength $column] != $length} {
            error "column $name has [llength $column] values, time has $length"
        }
    }
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    for {set row 0} {$row < $length} {incr row} {
        set line {}
        foreach column $columns {
            append line [format " %15.8e " [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# Values of a piecewise-linear signal at the times given, held flat
# outside its points (t v pairs, times increasing)
proc waves::pwl {points times} {
    set corners [lmap {t v} $points {set t}]
    set levels [lmap {t v} $points {set v}]
    set last [expr {[llength $corners] - 1}]
    lmap t $times {
        set i [lsearch -sorted -real -bisect $corners $t]
        if {$i < 0} {
            lindex $levels 0
        } elseif {$i >= $last} {
            lindex $levels end
        } else {
            set t0 [lindex $corners $i]
            set v0 [lindex $levels $i]
            set v1 [lindex $levels $i+1]
            expr {$v0 + ($v1 - $v0) * ($t - $t0) / ([lindex $corners $i+1] - $t0)}
        }
    }
}

# Access
proc waves::names {wave} {
    return [dict get $wave names]
}

proc waves::column {wave name} {
    if {![dict exists $wave columns $name]} {
        error "[dict get $wave path] has no column $name (it has [join [dict get $wave names] {, }])"
    }
    return [dict get $wave columns $name]
}

# Level crossings
#
# A rise is a pass from below the level to at or above it, and a fall the
# reverse, so rises and falls alternate even when a row sits exactly on the
# level.
proc waves::crossings {times values level dir} {
    if {$dir ni {rise fall both}} {
        error "crossing direction $dir is not rise, fall or both"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            if {$dir ne "fall"} {
                lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        } elseif {$v0 >= $level && $v1 < $level} {
            if {$dir ne "rise"} {
                lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Times of a list that lie in [t1, t2]
proc waves::within {list t1 t2} {
    set found {}
    foreach t $list {
        if {$t >= $t1 && $t <= $t2} {
            lappend found $t
        }
    }
    return $found
}

# Values at a time
#
# At a breakpoint written twice, the later row is taken.
proc waves::at {times values t} {
    set index [Locate $times $t]
    set t0 [lindex $times $index]
    if {$t == $t0 || $index == [llength $times] - 1} {
        return [lindex $values $index]
    }
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Index of the last row at or before t, which must lie within the record
proc waves::Locate {times t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {![string is double -strict $t] || $t != $t || $t < $first || $t > $last} {
        error "time $t is outside the record, $first to $last s"
    }
    return [lsearch -sorted -real -increasing -bisect $times $t]
}

proc waves::mean {times values t1 t2} {
    if {$t2 <= $t1} {
        error "mean over an empty span, $t1 to $t2 s"
    }
    set first [Locate $times $t1]
    set last [Locate $times $t2]
    set previous_t $t1
    set previous_v [at $times $values $t1]
    set area 0.0
    foreach t [lrange $times $first+1 $last] v [lrange $values $first+1 $last] {
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set end_v [at $times $values $t2]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($t2 - $previous_t)}]
    return [expr {$area / ($t2 - $t1)}]
}

# Largest (dir max) or smallest (dir min) value over [t1, t2], the ends
# interpolated
proc waves::extreme {times values t1 t2 dir} {
    if {$dir ni {max min}} {
        error "extreme $dir is not max or min"
    }
    set first [Locate $times $t1]
    set last [Locate $times $t2]
    set found [list [at $times $values $t1] [at $times $values $t2]]
    lappend found {*}[lrange $values $first+1 $last]
    return [::tcl::mathfunc::$dir {*}$found]
}

# Time over [t1, t2] during which the values lie above level, the
# crossings interpolated between rows
proc waves::time_above {times values level t1 t2} {
    if {$t2 <= $t1} {
        error "time above a level over an empty span, $t1 to $t2 s"
    }
    set first [Locate $times $t1]
    set last [Locate $times $t2]
    set ts [list $t1 {*}[lrange $times $first+1 $last] $t2]
    set vs [list [at $times $values $t1] {*}[lrange $values $first+1 $last] \
        [at $times $values $t2]]
    set above 0.0
    foreach ta [lrange $ts 0 end-1] va [lrange $vs 0 end-1] \
            tb [lrange $ts 1 end] vb [lrange $vs 1 end] {
        if {$tb <= $ta} {
            continue
        }
        if {$va > $level && $vb > $level} {
            set above [expr {$above + $tb - $ta}]
        } elseif {$va > $level || $vb > $level} {
            # the part of the segment on the high side of its crossing
            set share [expr {(max($va, $vb) - $level) / double(abs($vb - $va))}]
            set above [expr {$above + $share * ($tb - $ta)}]
        }
    }
    return $above
}

# Plateaus and their edges
#
# A departure starts when a row leaves the band of rel*|level| around the
# current plateau level, and its edge time is the last row still inside.
# The values are flat again at a row j once every row up to a time t_j + d
# (and the first row at or past it) stays within half that band of row j,
# d being the time since the last row within a quarter band of the old
# level. Comparing only consecutive rows is not enough, because ngspice
# restarts with very short steps after each breakpoint and a ramp would
# look flat between them. A ramp moves by more than three quarters of a
# band in d, so it is never taken as flat, whatever the step size or the
# edge's duration, and the half band keeps the next plateau clear of a
# settling tail. Noise must stay under a quarter band.
#
# plateau_steps returns a dict for each edge: start (time), direction
# (1 or -1), initial (plateau level) and final (the value at the next
# edge's start, or at the end of the record).
proc waves::plateau_steps {times values rel} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    if {![string is double -strict $rel] || $rel <= 0} {
        error "plateau tolerance $rel is not a positive number"
    }
    set count [llength $values]
    set edges {}
    set finals {}
    set index 0
    while {$index < $count} {
        set level [lindex $values $index]
        set band [expr {$rel * abs($level)}]

        # departure
        set out -1
        for {set i [expr {$index + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $values $i] - $level) > $band} {
                set out $i
                break
            }
        }
        if {$out < 0} {
            break
        }
        set start [lindex $times $out-1]
        set direction [expr {[lindex $values $out] > $level ? 1 : -1}]
        lappend edges [list $start $direction $level]
        lappend finals [lindex $values $out-1]

        # next plateau, timed from the last row within a quarter band
        set quarter [expr {$band / 4.0}]
        for {set i [expr {$out - 1}]} {$i > $index} {incr i -1} {
            if {abs([lindex $values $i] - $level) <= $quarter} {
                break
            }
        }
        set index [FlatFrom $times $values $out [lindex $times $i] $rel]
    }
    lappend finals [lindex $values end]

    set steps {}
    foreach edge $edges final [lrange $finals 1 end] {
        lassign $edge start direction initial
        lappend steps [dict create start $start direction $direction \
            initial $initial final $final]
    }
    return $steps
}

# First row from which the values are flat, or the row count when they
# never are
proc waves::FlatFrom {times values candidate start rel} {
    set count [llength $values]
    while {$candidate < $count} {
        set t [lindex $times $candidate]
        set v [lindex $values $candidate]
        set half [expr {0.5 * $rel * abs($v)}]
        set until [expr {$t + ($t - $start)}]
        set flat 1
        for {set i [expr {$candidate + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $values $i] - $v) > $half} {
                set flat 0
                break
            }
            if {[lindex $times $i] >= $until} {
                break
            }
        }
        if {$flat} {
            return $candidate
        }
        set candidate $i
    }
    return $count
}

proc waves::plateau_edges {times values rel} {
    return [lmap step [plateau_steps $times $values $rel] {
        list [dict get $step start] [dict get $step direction]
    }]
}
