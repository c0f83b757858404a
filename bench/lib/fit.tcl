# Step responses fitted to first- and second-order systems

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval fit {}

# A step response as times from the step and values from 0 to 1. The start
# level is the mean over the 2 us before the step and the final level the
# mean over the last fifth of the record.
proc fit::normalise {times values t0} {
    set end [lindex $times end]
    if {$t0 - 2e-6 < [lindex $times 0] || $t0 >= $end} {
        error "the step at $t0 s needs 2 us of record before it and some after"
    }
    set start [waves::mean $times $values [expr {$t0 - 2e-6}] $t0]
    set final [waves::mean $times $values [expr {$end - 0.2 * ($end - $t0)}] $end]
    set size [expr {$final - $start}]
    if {abs($size) <= 1e-9 * (abs($start) + abs($final)) || $size == 0} {
        error "the record does not move at the step"
    }
    set first [waves::Locate $times $t0]
    set steps [list 0.0]
    set levels [list [expr {([waves::at $times $values $t0] - $start) / $size}]]
    foreach t [lrange $times $first+1 end] v [lrange $values $first+1 end] {
        lappend steps [expr {$t - $t0}]
        lappend levels [expr {($v - $start) / $size}]
    }
    return [dict create times $steps levels $levels start $start final $final]
}

# Area between 1 and a normalised response: the sum of the time constants
# of a chain of first-order stages, or 2*zeta*tau of a second-order one
proc fit::first_moment {response} {
    set area 0.0
    set t0 0.0
    set y0 0.0
    foreach t [dict get $response times] y [dict get $response levels] {
        set area [expr {$area + (1.0 - 0.5 * ($y + $y0)) * ($t - $t0)}]
        set t0 $t
        set y0 $y
    }
    return $area
}

# Unit step response of tau^2 y'' + 2 zeta tau y' + y = 1
proc fit::second_order_step {t tau zeta} {
    set x [expr {$t / $tau}]
    if {abs($zeta - 1.0) < 1e-6} {
        return [expr {1.0 - (1.0 + $x) * exp(-$x)}]
    }
    if {$zeta < 1.0} {
        set wd [expr {sqrt(1.0 - $zeta * $zeta)}]
        return [expr {1.0 - exp(-$zeta * $x) * (cos($wd * $x) + $zeta / $wd * sin($wd * $x))}]
    }
    set root [expr {sqrt($zeta * $zeta - 1.0)}]
    set fast [expr {-$zeta - $root}]
    set slow [expr {-$zeta + $root}]
    return [expr {1.0 + ($fast * exp($slow * $x) - $slow * exp($fast * $x)) / ($slow - $fast)}]
}

# Time constant and damping of a second-order response. For each damping
# the time constant keeps the response's first moment, 2*zeta*tau, so only
# zeta is searched: on a grid from 0.2 to 5, then by golden section.
proc fit::second_order {response} {
    set moment [first_moment $response]
    if {$moment <= 0} {
        error "the response has no positive first moment"
    }
    set best {}
    for {set index 0} {$index <= 40} {incr index} {
        set zeta [expr {0.2 * pow(25.0, $index / 40.0)}]
        set error [SecondOrderError $response $moment $zeta]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $zeta $error]
        }
    }
    set low [expr {[lindex $best 0] / pow(25.0, 1 / 40.0)}]
    set high [expr {[lindex $best 0] * pow(25.0, 1 / 40.0)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 30} {incr round} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[SecondOrderError $response $moment $a] < [SecondOrderError $response $moment $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set zeta [expr {0.5 * ($low + $high)}]
    set rms [expr {sqrt([SecondOrderError $response $moment $zeta] / [lindex [dict get $response times] end])}]
    return [dict create tau [expr {$moment / (2.0 * $zeta)}] zeta $zeta rms $rms]
}

# Squared error integrated over time, so that ngspice's uneven steps weigh alike
proc fit::SecondOrderError {response moment zeta} {
    set tau [expr {$moment / (2.0 * $zeta)}]
    set error 0.0
    set t0 0.0
    foreach t [dict get $response times] y [dict get $response levels] {
        set difference [expr {$y - [second_order_step $t $tau $zeta]}]
        set error [expr {$error + $difference * $difference * ($t - $t0)}]
        set t0 $t
    }
    return $error
}

# Time constant of a first-order stage between two normalised responses of
# one record: the tau at which the stage, driven by input, first reaches
# level at the time that output does. Later parts of the response are left
# out on purpose, so that a load that kicks back once it switches (a
# comparator on the amplifier's output) does not lengthen the figure.
proc fit::lag {input output level} {
    if {$level <= 0 || $level >= 1} {
        error "the level of a lag fit must lie between 0 and 1, not $level"
    }
    set times [dict get $output times]
    if {$times ne [dict get $input times]} {
        error "the input and output of a lag fit are on different times"
    }
    set target [Reaches $times [dict get $output levels] $level]
    if {$target eq ""} {
        error "the output never reaches $level"
    }
    set inputs [dict get $input levels]
    set low 1e-12
    set high [expr {10.0 * [lindex $times end]}]
    set reached [LagReaches $times $inputs $high $level]
    if {$reached ne "" && $reached < $target} {
        error "the output is slower than any lag of the input"
    }
    if {[LagReaches $times $inputs $low $level] > $target} {
        error "the output leads its input"
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        set reached [LagReaches $times $inputs $middle $level]
        if {$reached eq "" || $reached > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# First time that a list of values reaches level, interpolated, or nothing
proc fit::Reaches {times values level} {
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    if {$y0 >= $level} {
        return $t0
    }
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        if {$y >= $level} {
            return [expr {$t0 + ($level - $y0) * ($t - $t0) / ($y - $y0)}]
        }
        set t0 $t
        set y0 $y
    }
    return ""
}

# A first-order lag of tau driven by inputs, from rest, solved exactly for an
# input that is linear between rows
proc fit::LagReaches {times inputs tau level} {
    set y 0.0
    set t0 [lindex $times 0]
    set u0 [lindex $inputs 0]
    set lagged [list $y]
    foreach t [lrange $times 1 end] u [lrange $inputs 1 end] {
        set step [expr {$t - $t0}]
        if {$step > 0} {
            set decay [expr {exp(-$step / $tau)}]
            set slope [expr {($u - $u0) / $step}]
            set y [expr {$u - $slope * $tau + ($y - $u0 + $slope * $tau) * $decay}]
        }
        lappend lagged $y
        set t0 $t
        set u0 $u
    }
    return [Reaches $times $lagged $level]
}
