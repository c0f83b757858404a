# Figures of the pixel benches, from their wrdata records

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval measure {
    variable us 1e-6

    # plateau tolerances, relative to the plateau level
    variable iph_rel 1e-3
    variable vsf_rel 2e-4

    # charge per event: the window from each step, the quiet stretch
    # before it that gives the idle current, and the crowbar level above idle
    variable event_window 30e-6
    variable event_quiet 20e-6
    variable crowbar_level 2e-6
}

# Settings and records

proc measure::Positive {name value} {
    if {![waves::is_number $value] || $value <= 0} {
        error "$name must be a positive number, not \"$value\""
    }
}

# Reads a record and checks that it has the columns named
proc measure::Load {path names} {
    set wave [waves::read $path]
    set record [dict create path $path]
    foreach name $names {
        dict set record $name [waves::column $wave $name]
    }
    return $record
}

proc measure::Us {t} {
    return [format %.3f [expr {$t / $measure::us}]]
}

# Fails when a window that a figure needs runs past the end of the record
proc measure::Within {record t what} {
    set end [lindex [dict get $record time] end]
    if {$t > $end} {
        error "$what needs the record to [Us $t] us, but\
            [file tail [dict get $record path]] ends at [Us $end] us"
    }
}

proc measure::Rises {record name level} {
    return [waves::crossings [dict get $record time] [dict get $record $name] $level rise]
}

proc measure::Falls {record name level} {
    return [waves::crossings [dict get $record time] [dict get $record $name] $level fall]
}

proc measure::At {record name t} {
    return [waves::at [dict get $record time] [dict get $record $name] $t]
}

# The decks write the photocurrent into the photodiode as positive
proc measure::Photocurrent {record} {
    set reset [lindex [dict get $record iph] 0]
    if {$reset <= 0} {
        error "the photocurrent at the start is $reset A in\
            [file tail [dict get $record path]], not positive"
    }
    return $reset
}

proc measure::First {list after} {
    foreach t $list {
        if {$t >= $after} {
            return $t
        }
    }
    return ""
}

# Threshold: contrast at the first request of each ramp

proc measure::threshold {up_path down_path vdd} {
    Positive vdd $vdd
    set up [Load $up_path {time iph req_on}]
    set down [Load $down_path {time iph req_off}]
    set on [RatioAtRequest $up req_on [expr {$vdd / 2.0}]]
    set off [RatioAtRequest $down req_off [expr {$vdd / 2.0}]]
    return [dict create \
        on_pct [expr {100.0 * ($on - 1.0)}] \
        off_pct [expr {100.0 * (1.0 - $off)}]]
}

# Photocurrent at the request's first rise, over the photocurrent at reset
proc measure::RatioAtRequest {record request level} {
    set rises [Rises $record $request $level]
    if {![llength $rises]} {
        error "$request never rises in [file tail [dict get $record path]]"
    }
    set reset [Photocurrent $record]
    return [expr {[At $record iph [lindex $rises 0]] / $reset}]
}

# Latency: first request of the right polarity after a photocurrent step

proc measure::latency {path vdd ratio} {
    variable us
    variable iph_rel
    Positive vdd $vdd
    if {![waves::is_number $ratio] || $ratio <= 0 || $ratio == 1} {
        error "the step ratio must be a positive number other than 1, not \"$ratio\""
    }
    if {$ratio > 1} {
        lassign {req_on req_off 1} right other direction
    } else {
        lassign {req_off req_on -1} right other direction
    }
    set record [Load $path {time iph req_on req_off}]
    set times [dict get $record time]
    set level [expr {$vdd / 2.0}]
    Photocurrent $record

    set edges [waves::plateau_edges $times [dict get $record iph] $iph_rel]
    if {![llength $edges]} {
        error "the photocurrent has no step"
    }
    lassign [lindex $edges 0] edge edge_direction
    if {$edge_direction != $direction} {
        set kinds {-1 fall 1 rise}
        error "the photocurrent step at [Us $edge] us is a\
            [dict get $kinds $edge_direction], but the ratio $ratio asks for a\
            [dict get $kinds $direction]"
    }

    set requests [waves::within [Rises $record $right $level] $edge [lindex $times end]]
    if {![llength $requests]} {
        error "no $right request follows the step at [Us $edge] us"
    }
    set first [lindex $requests 0]
    set window [expr {$first + 50 * $us}]
    Within $record $window "counting wrong requests for 50 us after the first"
    set wrong [waves::within [Rises $record $other $level] $edge $window]

    return [dict create \
        first_us [expr {($first - $edge) / $us}] \
        wrong [llength $wrong] \
        requests [llength $requests]]
}

# Overshoot: photoreceptor response to a rise and a fall of the photocurrent

proc measure::overshoot {path} {
    variable iph_rel
    set record [Load $path {time iph vpr}]
    set times [dict get $record time]
    set vpr [dict get $record vpr]

    set edges [waves::plateau_edges $times [dict get $record iph] $iph_rel]
    if {[llength $edges] != 2} {
        error "the photocurrent has [llength $edges] steps, the bench needs\
            exactly two (a rise and a fall back)"
    }

    set figures [dict create]
    foreach edge $edges next [list [lindex $edges 1 0] ""] name {first_pct second_pct} {
        set start [lindex $edge 0]
        if {$next eq ""} {
            set stop [lindex $times end]
        } else {
            set stop [LastBefore $times $next]
        }
        dict set figures $name [StepOvershoot $times $vpr $start $stop vpr]
    }
    dict set figures pct [expr {max([dict get $figures first_pct], [dict get $figures second_pct])}]
    return $figures
}

# Time of the last row before t
proc measure::LastBefore {times t} {
    set index [lsearch -sorted -real -increasing -bisect $times $t]
    while {$index > 0 && [lindex $times $index] >= $t} {
        incr index -1
    }
    return [lindex $times $index]
}

# Overshoot in percent of a response from start to stop, beyond its final
# value and in the direction of its change
proc measure::StepOvershoot {times values start stop name} {
    set initial [waves::at $times $values $start]
    set final [waves::at $times $values $stop]
    if {$final == $initial} {
        error "$name does not move after the step at [Us $start] us"
    }
    set peak [waves::extreme $times $values $start $stop \
        [expr {$final > $initial ? "max" : "min"}]]

    # no overshoot on a fall would otherwise come out as -0.0
    return [expr {100.0 * ($peak - $final) / ($final - $initial) + 0.0}]
}

# Change amplifier: offset at the reset release, then a small step on vsf

proc measure::change_amp {path vdd} {
    variable vsf_rel
    Positive vdd $vdd
    set record [Load $path {time vdiff rst vsf}]
    set times [dict get $record time]
    set vdiff [dict get $record vdiff]

    # release
    # The switch's gate falls from vdd, so the last row above 90% of vdd is
    # the level held in reset.
    set closed [expr {0.9 * $vdd}]
    set index [lsearch -exact [lmap v [dict get $record rst] {expr {$v < $closed}}] 1]
    if {$index < 0} {
        error "rst never falls below 90% of vdd, so the reset is never released"
    }
    if {$index == 0} {
        error "rst is already below 90% of vdd at the start, so the record\
            has no level before the release"
    }
    set release [lindex $times $index-1]
    set before [lindex $vdiff $index-1]

    # The release can kick vsf through C1, and a kick that settles back
    # is an edge with no change. We take the largest change after the
    # release as the step, and a change under ten bands as none.
    set step ""
    set change 0.0
    foreach candidate [waves::plateau_steps $times [dict get $record vsf] $vsf_rel] {
        if {[dict get $candidate start] < $release} {
            continue
        }
        set size [expr {abs([dict get $candidate final] - [dict get $candidate initial])}]
        if {$size > $change} {
            set step $candidate
            set change $size
        }
    }
    if {$step eq ""
            || $change < 10 * $vsf_rel * abs([dict get $step initial])} {
        error "vsf has no step after the reset release at [Us $release] us"
    }
    set start [dict get $step start]
    set after [waves::at $times $vdiff $start]

    return [dict create \
        overshoot_pct [StepOvershoot $times $vdiff $start [lindex $times end] vdiff] \
        release_mv [expr {1000.0 * ($after - $before)}]]
}

# Requests in the windows of a supply bench
#
# The deck writes a column window that steps up by one at the start of
# each window, from 0 while the pixel arms, and once more at the end of the
# last: window k runs from the first time window reaches k - 0.5 to the
# first time it reaches k + 0.5. A request is a rising edge of req_on or of
# req_off through half of vdd. The pixel must be armed and quiet when the
# first window opens, so a request before it fails.

proc measure::window_requests {path vdd names} {
    Positive vdd $vdd
    if {![llength $names]} {
        error "no windows named"
    }
    set record [Load $path {time window req_on req_off}]
    set level [expr {$vdd / 2.0}]

    set bounds {}
    set previous ""
    set count [llength $names]
    for {set k 1} {$k <= $count + 1} {incr k} {
        set what [expr {$k <= $count ? "the start of the [lindex $names $k-1] window"
            : "the end of the [lindex $names end] window"}]
        set t [lindex [Rises $record window [expr {$k - 0.5}]] 0]
        if {$t eq ""} {
            error "the window column never reaches $k, $what, in\
                [file tail $path] (it ends at [Us [lindex [dict get $record time] end]] us)"
        }
        if {$previous ne "" && $t <= $previous} {
            error "the window column reaches $k, $what, at [Us $t] us, not after\
                it reached [expr {$k - 1}]"
        }
        lappend bounds $t
        set previous $t
    }
    # the column only climbs, and each window rests at its own number, so
    # none is skipped
    set times [dict get $record time]
    set window [dict get $record window]
    foreach t [lrange $times 1 end] v [lrange $window 1 end] before [lrange $window 0 end-1] {
        if {$v < $before} {
            error "the window column falls from [format %g $before] to [format %g $v] at [Us $t] us"
        }
    }
    for {set k 1} {$k <= $count} {incr k} {
        lassign [lrange $bounds $k-1 $k] start stop
        set rests 0
        foreach t $times v $window {
            if {$t >= $start && $t <= $stop && abs($v - $k) < 0.1} {
                set rests 1
                break
            }
        }
        if {!$rests} {
            error "the window column does not rest at $k, the [lindex $names $k-1]\
                window, between [Us $start] and [Us $stop] us"
        }
    }

    set first [lindex $bounds 0]
    set counts [dict create]
    foreach name $names {
        dict set counts $name 0
    }
    foreach request {req_on req_off} {
        if {[At $record $request [lindex [dict get $record time] 0]] >= $level} {
            error "$request is high at the start of the record"
        }
        foreach t [Rises $record $request $level] {
            if {$t < $first} {
                error "$request rises at [Us $t] us, before the first window\
                    ([lindex $names 0]) opens at [Us $first] us"
            }
            for {set k 0} {$k < $count} {incr k} {
                if {$t >= [lindex $bounds $k] && $t < [lindex $bounds $k+1]} {
                    dict incr counts [lindex $names $k]
                    break
                }
            }
        }
    }
    return $counts
}

# Supply: a rail step up and down, ripple, and a vss step up and down
proc measure::supply {path vdd} {
    set counts [window_requests $path $vdd {rail_up rail_down ripple vss_up vss_down}]
    set figures [dict create]
    set total 0
    dict for {name count} $counts {
        dict set figures requests_$name $count
        incr total $count
    }
    dict set figures requests $total
    return $figures
}

# Supply sweep: the smallest moves that raise a request
#
# rows are {where value} pairs from the values.csv of supply_sweep runs,
# where being "CORNER name=value ...": the rail moves by dv, or vss by dvss,
# over an edge of edge s (1 us when not given). moves lists the sizes swept
# in V, each way. For each corner, move, edge and direction the result
# gives the smallest size that raised a request, in mV ("" when none did),
# the largest size run, and the sizes of the list that gave no value.

proc measure::supply_sweep_summary {rows moves} {
    if {![llength $moves]} {
        error "no move sizes given"
    }
    foreach size $moves {
        if {![waves::is_number $size]} {
            error "the move size \"$size\" is not a number"
        }
    }
    set runs [dict create]
    foreach {where value} $rows {
        set words [split [string trim $where]]
        set corner [lindex $words 0]
        set settings [dict create edge 1e-6]
        foreach word [lrange $words 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name setting]
                    || ![waves::is_number $setting]} {
                error "cannot read the setting \"$word\" in \"$where\""
            }
            dict set settings $name $setting
        }
        set found [lmap name {dv dvss} {
            expr {[dict exists $settings $name] && [dict get $settings $name] != 0 ? $name : [continue]}
        }]
        if {[llength $found] != 1} {
            error "\"$where\" moves [expr {[llength $found] ? [join $found { and }] : "nothing"}],\
                not one of dv and dvss"
        }
        set move [lindex $found 0]
        set size [dict get $settings $move]
        if {![waves::is_number $value]} {
            error "the requests at \"$where\" are not a number: \"$value\""
        }
        set key [list $corner [dict get {dv rail dvss vss} $move] \
            [expr {double([dict get $settings edge])}]]
        dict lappend runs $key $size $value
    }

    set summary {}
    set keys [lsort -real -index 2 [dict keys $runs]]
    set keys [lsort -dictionary -index 0 [lsort -index 1 $keys]]
    foreach key $keys {
        set values [dict get $runs $key]
        foreach direction {up down} sign {1 -1} {
            set smallest ""
            set largest ""
            set missing {}
            foreach size [lsort -real [lmap size $moves {expr {abs($size)}}]] {
                set value ""
                foreach {run requests} $values {
                    if {abs($run - $sign * $size) <= 1e-9 * max(1.0, abs($size))} {
                        set value $requests
                    }
                }
                if {$value eq ""} {
                    lappend missing [expr {$sign * $size}]
                    continue
                }
                set largest [expr {$size * 1e3}]
                if {$smallest eq "" && $value > 0} {
                    set smallest [expr {$size * 1e3}]
                }
            }
            lappend summary [dict create corner [lindex $key 0] move [lindex $key 1] \
                edge [lindex $key 2] direction $direction smallest_mv $smallest \
                largest_mv $largest missing $missing]
        }
    }
    return $summary
}

# Charge per event: a twofold step up and one back down, each with its
# handshake, and the current drawn from vdd

proc measure::event_charge {path vdd} {
    variable iph_rel
    variable event_window
    variable event_quiet
    variable crowbar_level
    Positive vdd $vdd
    set record [Load $path {time iph ivdd req_on req_off}]
    set times [dict get $record time]
    set ivdd [dict get $record ivdd]
    set level [expr {$vdd / 2.0}]
    Photocurrent $record

    set edges [waves::plateau_edges $times [dict get $record iph] $iph_rel]
    if {[lmap edge $edges {lindex $edge 1}] ne {1 -1}} {
        error "the photocurrent has [llength $edges] steps, the bench needs\
            exactly two (a rise and a fall back)"
    }

    set figures [dict create]
    set free [lindex $times 0]
    foreach edge $edges name {on off} right {req_on req_off} kind {rise fall} {
        set start [lindex $edge 0]
        set stop [expr {$start + $event_window}]
        set quiet [expr {$start - $event_quiet}]
        if {$quiet < $free} {
            error "the idle current before the $kind at [Us $start] us needs the\
                record quiet from [Us $quiet] us, but it is busy until [Us $free] us"
        }
        Within $record $stop "the charge of the $kind at [Us $start] us"

        # the idle stretch must hold no request
        foreach request {req_on req_off} {
            if {[llength [waves::within [Rises $record $request $level] $quiet $start]]
                    || [At $record $request $quiet] >= $level} {
                error "$request is high in the idle stretch before the $kind at\
                    [Us $start] us"
            }
        }
        # the event must be in the window, and over by its end
        if {![llength [waves::within [Rises $record $right $level] $start $stop]]} {
            error "no $right request in the [Us $event_window] us after the\
                $kind at [Us $start] us"
        }
        foreach request {req_on req_off} {
            if {[At $record $request $stop] >= $level} {
                error "$request is still high [Us $event_window] us after the\
                    $kind at [Us $start] us"
            }
        }

        set idle [waves::mean $times $ivdd $quiet $start]
        set charge [expr {([waves::mean $times $ivdd $start $stop] - $idle)
            * ($stop - $start)}]
        set crowbar [waves::time_above $times $ivdd [expr {$idle + $crowbar_level}] \
            $start $stop]
        dict set figures charge_${name}_pc [expr {$charge * 1e12}]
        dict set figures crowbar_${name}_us [expr {$crowbar * 1e6}]
        set free $stop
    }
    return $figures
}

# Wake-up: from the wake request to the pixel's hold release

proc measure::wakeup {path vdd vdd_logic} {
    variable us
    Positive vdd $vdd
    Positive vdd_logic $vdd_logic
    set record [Load $path {time wake hold req_on req_off}]
    set level [expr {$vdd / 2.0}]

    set wake [lindex [Rises $record wake [expr {$vdd_logic / 2.0}]] 0]
    if {$wake eq ""} {
        error "wake never rises"
    }
    set armed [First [Falls $record hold $level] $wake]
    if {$armed eq ""} {
        error "hold never falls after wake rose at [Us $wake] us"
    }
    set window [expr {$armed + 50 * $us}]
    Within $record $window "counting requests for 50 us after arming"

    # A request already high when hold falls rose while held, and counts too.
    set spurious 0
    foreach request {req_on req_off} {
        incr spurious [llength [waves::within [Rises $record $request $level] $armed $window]]
        if {[At $record $request $armed] >= $level} {
            incr spurious
        }
    }
    return [dict create armed_us [expr {($armed - $wake) / $us}] spurious $spurious]
}

# Function: the whole circuit through wake, arming, steps, handshakes, a
# wake drop and power-down. Each finding is a rule, a time and a text, and
# each rule has its own procedure over the edges that FunctionEdges finds.

proc measure::function {path vdd vdd_logic} {
    Positive vdd $vdd
    Positive vdd_logic $vdd_logic
    set record [Load $path {time wake hold ack req_on req_off iph ivdd}]
    Photocurrent $record
    set edges [FunctionEdges $record $vdd $vdd_logic]

    set findings {}
    foreach rule {NoArming RequestWhileHeld MissedOrWrongEvent StuckRequest
            RequestAfterWakeDrop NoPowerDown} {
        lappend findings {*}[$rule $record $edges]
    }
    set findings [lsort -real -index 1 $findings]
    return [dict create errors [llength $findings] findings $findings]
}

proc measure::FunctionEdges {record vdd vdd_logic} {
    variable iph_rel
    set high [expr {$vdd / 2.0}]
    set logic [expr {$vdd_logic / 2.0}]
    set edges [dict create high $high]
    dict set edges wake_rises [Rises $record wake $logic]
    dict set edges wake_falls [Falls $record wake $logic]
    dict set edges hold_falls [Falls $record hold $high]
    dict set edges ack_rises [Rises $record ack $high]
    foreach request {req_on req_off} {
        dict set edges rises $request [Rises $record $request $high]
        dict set edges falls $request [Falls $record $request $high]
    }
    dict set edges steps [waves::plateau_steps [dict get $record time] \
        [dict get $record iph] $iph_rel]
    return $edges
}

# E1: wake held high for 100 us and hold still high
proc measure::NoArming {record edges} {
    variable us
    set high [dict get $edges high]
    set findings {}
    foreach rise [dict get $edges wake_rises] {
        set fall [First [dict get $edges wake_falls] $rise]
        if {$fall ne "" && $fall - $rise < 100 * $us} {
            continue
        }
        set check [expr {$rise + 100 * $us}]
        Within $record $check "E1 (wake high for 100 us from [Us $rise] us)"
        if {[At $record hold $check] > $high} {
            lappend findings [list E1 $check "no arming: hold still high 100 us\
                after wake rose at [Us $rise] us"]
        }
    }
    return $findings
}

# E2: a request while hold is high or in the 50 us after it falls
proc measure::RequestWhileHeld {record edges} {
    variable us
    set high [dict get $edges high]
    set hold_falls [dict get $edges hold_falls]
    set findings {}
    foreach fall $hold_falls {
        Within $record [expr {$fall + 50 * $us}] "E2 (50 us after hold fell at [Us $fall] us)"
    }
    foreach request {req_on req_off} {
        foreach rise [dict get $edges rises $request] {
            if {[At $record hold $rise] > $high} {
                lappend findings [list E2 $rise "request while held: $request rose\
                    with hold high"]
                continue
            }
            foreach fall $hold_falls {
                if {$rise >= $fall && $rise <= $fall + 50 * $us} {
                    lappend findings [list E2 $rise "request while held: $request rose\
                        [Us [expr {$rise - $fall}]] us after hold fell"]
                    break
                }
            }
        }
    }
    return $findings
}

# E3: no request of the right polarity within 20 us of a step of 1.5 or
# more, or one of the other polarity before the 50 us after it
proc measure::MissedOrWrongEvent {record edges} {
    variable us
    set high [dict get $edges high]
    set findings {}
    foreach step [dict get $edges steps] {
        set start [dict get $step start]
        set initial [dict get $step initial]
        set final [dict get $step final]
        if {$final > $initial && $final >= 1.5 * $initial} {
            lassign {req_on req_off rise} right other kind
        } elseif {$final < $initial && 1.5 * $final <= $initial} {
            lassign {req_off req_on fall} right other kind
        } else {
            continue
        }
        if {[At $record hold $start] > $high} {
            continue
        }
        Within $record [expr {$start + 20 * $us}] "E3 (20 us after the $kind at [Us $start] us)"
        set first [lindex [waves::within [dict get $edges rises $right] \
            $start [expr {$start + 20 * $us}]] 0]
        if {$first eq ""} {
            lappend findings [list E3 $start "missed event: no $right within 20 us\
                of the photocurrent $kind"]
            set stop [expr {$start + 70 * $us}]
        } else {
            set stop [expr {$first + 50 * $us}]
        }
        Within $record $stop "E3 (wrong requests after the $kind at [Us $start] us)"
        foreach rise [waves::within [dict get $edges rises $other] $start $stop] {
            lappend findings [list E3 $rise "wrong event: $other after the photocurrent\
                $kind at [Us $start] us"]
        }
    }
    return $findings
}

# E4: a request high when ack rises and not cleared within 2 us
proc measure::StuckRequest {record edges} {
    variable us
    set high [dict get $edges high]
    set findings {}
    foreach ack [dict get $edges ack_rises] {
        set stop [expr {$ack + 2 * $us}]
        Within $record $stop "E4 (2 us after ack rose at [Us $ack] us)"
        foreach request {req_on req_off} {
            if {[At $record $request $ack] <= $high} {
                continue
            }
            set cleared 0
            foreach fall [waves::within [dict get $edges falls $request] $ack $stop] {
                if {$fall > $ack} {
                    set cleared 1
                }
            }
            if {!$cleared} {
                lappend findings [list E4 $ack "request stuck: $request still high\
                    2 us after ack rose"]
            }
        }
    }
    return $findings
}

# E5: any request between a wake drop shorter than 1 us and the next step
proc measure::RequestAfterWakeDrop {record edges} {
    variable us
    set wake_rises [dict get $edges wake_rises]
    set end [lindex [dict get $record time] end]
    set findings {}
    foreach fall [dict get $edges wake_falls] {
        set rise [First $wake_rises $fall]
        if {$rise eq ""} {
            Within $record [expr {$fall + $us}] "E5 (telling a wake drop at [Us $fall] us)"
            continue
        }
        if {$rise - $fall >= $us} {
            continue
        }
        set stop $end
        foreach step [dict get $edges steps] {
            if {[dict get $step start] > $fall} {
                set stop [dict get $step start]
                break
            }
        }
        foreach request {req_on req_off} {
            foreach t [waves::within [dict get $edges rises $request] $fall $stop] {
                lappend findings [list E5 $t "request after a wake drop: $request,\
                    the drop at [Us $fall] us"]
            }
        }
    }
    return $findings
}

# E6: 10 nA or more from vdd 10 us after wake fell for good
proc measure::NoPowerDown {record edges} {
    variable us
    set wake_rises [dict get $edges wake_rises]
    set findings {}
    foreach fall [dict get $edges wake_falls] {
        set rise [First $wake_rises $fall]
        if {$rise ne "" && $rise - $fall < 12 * $us} {
            continue
        }
        Within $record [expr {$fall + 12 * $us}] "E6 (wake low for 12 us from [Us $fall] us)"
        set current [waves::mean [dict get $record time] [dict get $record ivdd] \
            [expr {$fall + 10 * $us}] [expr {$fall + 11 * $us}]]
        if {$current >= 10e-9} {
            lappend findings [list E6 [expr {$fall + 10 * $us}] "no power-down:\
                [format %.3g [expr {$current * 1e9}]] nA from vdd after wake fell\
                at [Us $fall] us"]
        }
    }
    return $findings
}

# Post scripts

# Figures printed as "name = number" in an ngspice log, in the order named.
# A name that is missing, printed twice or not a number fails.
proc measure::log_figures {log names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $log]
        if {![llength $values]} {
            error "no $name in the log"
        }
        if {[llength $values] > 2} {
            error "$name is printed [expr {[llength $values] / 2}] times in the log"
        }
        set value [string trim [lindex $values 1]]
        if {![waves::is_number $value]} {
            error "$name is not a number in the log: \"$value\""
        }
        dict set figures $name $value
    }
    return $figures
}

# A setting from the environment that must be a number
proc measure::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    set value [string trim $::env($name)]
    if {![waves::is_number $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

# The run's folder, where the deck wrote its records
proc measure::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

proc measure::print {figures names} {
    foreach name $names {
        set value [dict get $figures $name]
        if {$value == 0} {
            set value 0
        }
        if {[string is entier -strict $value]} {
            puts "$name = $value"
        } else {
            puts "$name = [format %.6g $value]"
        }
    }
}

# Runs a post script's body. A figure that cannot be made fails the run,
# with the reason on stderr.
proc measure::post {bench body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
