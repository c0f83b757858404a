# Generates the startup_*.txt records beside it (startup_garbled.txt is written by hand)
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] bench lib waves.tcl]

set vdd 3.6
set logic 1.08

# Piecewise-linear value of points {t v} at t, times in us
proc pwl {points t} {
    set previous [lindex $points 0]
    if {$t <= [lindex $previous 0]} {
        return [lindex $previous 1]
    }
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# A record sampled at every breakpoint of its signals
proc record {name signals} {
    set times {}
    dict for {signal points} $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set names [list time {*}[dict keys $signals]]
    set columns [list [lmap t $times {expr {$t * 1e-6}}]]
    dict for {signal points} $signals {
        lappend columns [lmap t $times {pwl $points $t}]
    }
    waves::write [file join $::here $name] $names $columns
}

# clean runs, rail first and logic supply first
proc base {order} {
    global vdd logic
    if {$order eq "rail"} {
        lassign {1 6} rail_start logic_start
    } else {
        lassign {6 1} rail_start logic_start
    }
    set rail_up [list [list 0 0] [list $rail_start 0] [list [expr {$rail_start + 3}] $vdd]]
    return [dict create \
        rail [concat $rail_up [list [list 19 $vdd]]] \
        logic [list {0 0} [list $logic_start 0] [list [expr {$logic_start + 3}] $logic] \
            [list 19 $logic]] \
        bias_in [list {0 0} {11 0} [list 11.005 $logic] [list 17 $logic] {17.005 0} {19 0}] \
        hold_in [list {0 0} {13 0} [list 13.005 $logic] [list 15 $logic] {15.005 0} {19 0}] \
        en [list {0 0} {11.01 0} [list 11.02 $vdd] [list 17.01 $vdd] {17.02 0} {19 0}] \
        hold [concat $rail_up [list [list 13.01 $vdd] {13.02 0} {15.01 0} \
            [list 15.02 $vdd] [list 19 $vdd]]] \
        req_on {{0 0} {19 0}} \
        req_off {{0 0} {19 0}}]
}

# A signal moved to level over [t1, t2], with edges of 10 ns
proc bump {signals name t1 t2 level} {
    set points [dict get $signals $name]
    set t3 [expr {$t2 + 0.01}]
    set before [lmap point $points {
        if {[lindex $point 0] < $t1} {set point} else continue
    }]
    set after [lmap point $points {
        if {[lindex $point 0] > $t3} {set point} else continue
    }]
    set moved [list [list $t1 [pwl $points $t1]] [list [expr {$t1 + 0.01}] $level] \
        [list $t2 $level] [list $t3 [pwl $points $t3]]]
    return [dict replace $signals $name [concat $before $moved $after]]
}

set rail [base rail]
set logic_first [base logic]
record startup_clean_rail.txt $rail
record startup_clean_logic.txt $logic_first

# en during the ramps: 1.2 V is a third of the rail, 0.7 V a fifth
record startup_en_glitch.txt [bump $rail en 7 7.2 1.2]
record startup_en_small.txt [bump $rail en 7 7.2 0.7]

# 0.6 V while the rail passes 1.8 V is a third of it, a sixth of the final rail
record startup_en_ramp.txt [bump $rail en 2.5 2.52 0.6]

# half the rail at 0.6 V of rail counts, three quarters at 0.4 V is not judged
record startup_en_low.txt [bump $rail en 1.5 1.52 0.3]
record startup_en_early.txt [bump $rail en 1.333 1.36 0.3]

# hold with the rail steady: 2.0 V is 56% of the rail, 3.0 V 83%
record startup_hold_dip.txt [bump $logic_first hold 10 10.2 2.0]
record startup_hold_small.txt [bump $logic_first hold 10 10.2 3.0]

# a request during the ramps
record startup_request.txt [bump $rail req_on 8 8.1 1.2]

# en after its driver: stuck high, 1.5 us late, 0.7 us late, dropping out
record startup_en_missing.txt [dict replace $rail en \
    [list {0 0} {11.01 0} [list 11.02 $vdd] [list 19 $vdd]]]
record startup_en_late.txt [dict replace $rail en \
    [list {0 0} {12.49 0} [list 12.5 $vdd] [list 17.01 $vdd] {17.02 0} {19 0}]]
record startup_en_prompt.txt [dict replace $rail en \
    [list {0 0} {11.69 0} [list 11.7 $vdd] [list 17.01 $vdd] {17.02 0} {19 0}]]
record startup_en_drop.txt [bump $rail en 14 14.1 0]

# hold falling 1.5 us after hold_n rises
record startup_hold_late.txt [dict replace $logic_first hold \
    [list {0 0} {6 0} [list 9 $vdd] [list 14.49 $vdd] {14.5 0} {15.01 0} \
        [list 15.02 $vdd] [list 19 $vdd]]]

# logic supply first with two glitches: a hold dip and an OFF request
record startup_logic_two.txt [bump [bump $logic_first hold 10 10.2 2.0] \
    req_off 7.5 7.6 1.5]

# records that cannot be measured
record startup_no_hold.txt [dict remove $rail hold]
record startup_no_drive.txt [dict replace $rail bias_in {{0 0} {19 0}}]
record startup_early_drive.txt [dict replace $rail \
    bias_in [list {0 0} {7 0} [list 7.005 $logic] [list 17 $logic] {17.005 0} {19 0}] \
    en [list {0 0} {7.01 0} [list 7.02 $vdd] [list 17.01 $vdd] {17.02 0} {19 0}]]
