# Tests of the pixel model's block figures, fits and deck assembly, on synthetic records

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib model.tcl]
source [file join $root bench lib spice.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A record of functions of t in us, every step us up to stop us
proc record {name stop step signals} {
    set path [file join [temporaryDirectory] model-$name.txt]
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-9} {incr i} {
        lappend times [expr {$i * $step}]
    }
    set names time
    set columns [list [lmap t $times {expr {$t * 1e-6}}]]
    dict for {signal body} $signals {
        lappend names $signal
        lappend columns [lmap t $times {apply [list t $body] $t}]
    }
    waves::write $path $names $columns
    return $path
}

# Unit step responses in us from a step at t0 us
proc second {t t0 tau zeta} {
    if {$t < $t0} {
        return 0.0
    }
    fit::second_order_step [expr {$t - $t0}] $tau $zeta
}

proc first {t t0 tau} {
    expr {$t < $t0 ? 0.0 : 1.0 - exp(-($t - $t0) / $tau)}
}

# a stage of tau2 after one of tau1, both from rest
proc cascade {t t0 tau1 tau2} {
    if {$t < $t0} {
        return 0.0
    }
    set x [expr {$t - $t0}]
    expr {1.0 - ($tau1 * exp(-$x / $tau1) - $tau2 * exp(-$x / $tau2)) / ($tau1 - $tau2)}
}

# Second-order step response

test second-order-step-1 {the unit step response starts at 0, ends at 1 and overshoots when underdamped} -body {
    list [fit::second_order_step 0.0 1.0 0.5] \
        [near [fit::second_order_step 50.0 1.0 0.5] 1.0 1e-9] \
        [near [fit::second_order_step 200.0 1.0 3.0] 1.0 1e-9] \
        [expr {[fit::second_order_step 3.6 1.0 0.5] > 1.1}] \
        [near [fit::second_order_step 1.0 1.0 1.0] [expr {1.0 - 2.0 * exp(-1.0)}] 1e-9]
} -result {0.0 1 1 1 1}

test second-order-fit-1 {an underdamped response gives back its tau and zeta} -body {
    set path [record under 20 0.01 {vpr {expr {1.0 + 0.004 * [second $t 5 0.3 0.6]}}}]
    set wave [waves::read $path]
    set fitted [fit::second_order [fit::normalise [waves::column $wave time] [waves::column $wave vpr] 5e-6]]
    list [near [dict get $fitted tau] 0.3e-6 0.006e-6] [near [dict get $fitted zeta] 0.6 0.01]
} -result {1 1}

test second-order-fit-2 {an overdamped response gives back its tau and zeta, not those of one pole} -body {
    set path [record over 40 0.01 {vpr {expr {1.0 + 0.004 * [second $t 5 0.5 2.5]}}}]
    set wave [waves::read $path]
    set fitted [fit::second_order [fit::normalise [waves::column $wave time] [waves::column $wave vpr] 5e-6]]
    list [near [dict get $fitted tau] 0.5e-6 0.01e-6] [near [dict get $fitted zeta] 2.5 0.05]
} -result {1 1}

test second-order-fit-3 {a falling response fits as a rising one} -body {
    set path [record fall 20 0.01 {vpr {expr {1.0 - 0.004 * [second $t 5 0.3 0.6]}}}]
    set wave [waves::read $path]
    set fitted [fit::second_order [fit::normalise [waves::column $wave time] [waves::column $wave vpr] 5e-6]]
    list [near [dict get $fitted tau] 0.3e-6 0.006e-6] [near [dict get $fitted zeta] 0.6 0.01]
} -result {1 1}

test normalise-1 {a flat record has no step} -body {
    set path [record flat 20 0.1 {vpr {expr {1.0}}}]
    set wave [waves::read $path]
    fit::normalise [waves::column $wave time] [waves::column $wave vpr] 5e-6
} -returnCodes error -result {the record does not move at the step}

test normalise-2 {a step with less than 2 us of record before it fails} -body {
    set path [record early 20 0.1 {vpr {expr {$t > 1 ? 2.0 : 1.0}}}]
    set wave [waves::read $path]
    fit::normalise [waves::column $wave time] [waves::column $wave vpr] 1e-6
} -returnCodes error -match glob -result {the step at * needs 2 us of record before it*}

test first-moment-1 {the first moment of one pole is its time constant, of two their sum} -body {
    set path [record moment 40 0.005 {
        one {expr {[first $t 5 0.4]}}
        two {expr {[cascade $t 5 0.4 1.2]}}}]
    set wave [waves::read $path]
    set times [waves::column $wave time]
    list [near [fit::first_moment [fit::normalise $times [waves::column $wave one] 5e-6]] 0.4e-6 0.005e-6] \
        [near [fit::first_moment [fit::normalise $times [waves::column $wave two] 5e-6]] 1.6e-6 0.01e-6]
} -result {1 1}

# Lag fit

test lag-1 {a stage of 1.2 us after one of 0.4 us: the lag between them is 1.2 us at any level} -body {
    set path [record lag 40 0.005 {
        in {expr {[first $t 5 0.4]}}
        out {expr {[cascade $t 5 0.4 1.2]}}}]
    set wave [waves::read $path]
    set times [waves::column $wave time]
    set in [fit::normalise $times [waves::column $wave in] 5e-6]
    set out [fit::normalise $times [waves::column $wave out] 5e-6]
    list [near [fit::lag $in $out 0.2] 1.2e-6 0.02e-6] [near [fit::lag $in $out 0.5] 1.2e-6 0.02e-6]
} -result {1 1}

test lag-2 {swapping input and output fails rather than giving a lag} -body {
    set path [record lead 40 0.005 {
        in {expr {[first $t 5 0.4]}}
        out {expr {[cascade $t 5 0.4 1.2]}}}]
    set wave [waves::read $path]
    set times [waves::column $wave time]
    set in [fit::normalise $times [waves::column $wave in] 5e-6]
    set out [fit::normalise $times [waves::column $wave out] 5e-6]
    fit::lag $out $in 0.2
} -returnCodes error -result {the output leads its input}

test lag-3 {a level outside 0 to 1 fails} -body {
    fit::lag {times {0 1} levels {0 1}} {times {0 1} levels {0 1}} 1.5
} -returnCodes error -match glob -result {the level of a lag fit must lie between 0 and 1*}

# Block figures

test photoreceptor-1 {gain per e-fold, tau and zeta of a 20% step} -body {
    # 20% of light is ln(1.2) e-folds: 30 mV per e-fold moves vpr by 5.47 mV
    set size [expr {0.030 * log(1.2)}]
    set path [record pr 60 0.01 [list vpr "expr {1.1 + $size * \[second \$t 20 0.25 1.4\]}"]]
    set figures [model::photoreceptor $path]
    list [near [dict get $figures gain_mv] 30.0 0.05] [near [dict get $figures tau_us] 0.25 0.005] \
        [near [dict get $figures zeta] 1.4 0.03]
} -result {1 1 1}

test photoreceptor-2 {vpr falling on a step of light up fails} -body {
    set path [record pr_down 60 0.01 {vpr {expr {1.1 - 0.005 * [second $t 20 0.25 1.4]}}}]
    model::photoreceptor $path
} -returnCodes error -match glob -result {vpr falls on a step of light up*}

test photoreceptor-3 {a record without vpr fails} -body {
    set path [record pr_none 60 0.1 {vsf {expr {1.0}}}]
    model::photoreceptor $path
} -returnCodes error -match glob -result {*vpr*}

test photoreceptor-4 {a missing record fails} -body {
    model::photoreceptor [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {no waveform file *}

# chain: reset at 2.700 V until 10 us, released to 2.680 V (-20 mV) at 16 us;
# vpr steps 20 mV up at 40 us, vsf follows with 0.8 and 0.05 us, vdiff
# falls by 9 times that through a further 1.5 us
set chain {
    vpr {expr {1.1 + 0.020 * [first $t 40 0.002]}}
    vsf {expr {0.48 + 0.016 * [cascade $t 40 0.002 0.05]}}
    vdiff {expr {($t < 16 ? 2.700 : 2.680) - 0.144 * [first $t 40 0.05] + 0.144 * ([first $t 40 0.05] - [cascade $t 40 0.05 1.5])}}
}

test chain-1 {follower and amplifier gains, time constants and release step} -body {
    set figures [model::chain [record chain 70 0.005 $chain]]
    list [near [dict get $figures sf_gain] 0.8 0.002] \
        [near [dict get $figures sf_tau_us] 0.05 0.003] \
        [near [dict get $figures amp_gain] 9.0 0.03] \
        [near [dict get $figures amp_tau_us] 1.5 0.03] \
        [near [dict get $figures release_mv] -20.0 0.05] \
        [near [dict get $figures swing_v] -0.144 0.001] \
        [near [dict get $figures reset_v] 2.700 1e-6]
} -result {1 1 1 1 1 1 1}

test chain-2 {a record that ends before the step has settled fails} -body {
    model::chain [record chain_short 45 0.01 $chain]
} -returnCodes error -match glob -result {*before the step has settled}

# Latency error

test error-1 {the error is relative to the transistors, whichever is longer} -body {
    list [format %.4f [model::error_pct 2.2 2.0]] [format %.4f [model::error_pct 1.8 2.0]] \
        [format %.4f [model::error_pct 2.0 2.2]]
} -result {10.0000 10.0000 9.0909}

test error-2 {a latency that is not a positive number fails} -body {
    list [catch {model::error_pct 2.0 0} one] $one [catch {model::error_pct nan 2.0} two] $two
} -result {1 {the transistors latency must be a positive number, not "0"} 1 {the model latency must be a positive number, not "nan"}}

# Deck assembly

set netlist [makeFile ".subckt photoreceptor vdd vss pd vpr vb_pr vb_cas\n.ends photoreceptor\n.subckt Bias_Switch a b\n.ends\n" model-cells.spice]
set header [makeFile "* tt\n.temp 27\n" model-header.spice]
set deckroot [file join [temporaryDirectory] model-root]
file mkdir [file join $deckroot bench] [file join $deckroot cells]
set channel [open [file join $deckroot bench outer.inc] w]
puts $channel "* outer\n.include \$ROOT/bench/inner.inc\nR1 a b 1k"
close $channel
set channel [open [file join $deckroot bench inner.inc] w]
puts $channel "* inner\nR2 b c 2k"
close $channel

test deck-1 {the header and cells come first, includes are read in place and defined cells dropped} -body {
    set deck [spice::deck "* title\n.include \$ROOT/cells/photoreceptor.spice\n.include \$ROOT/cells/bias_switch.spice\n.include \$ROOT/bench/outer.inc\n.end" \
        $deckroot $header $netlist]
    list [lindex [split $deck \n] 0] [lindex [split $deck \n] 1] [lindex [split $deck \n] 2] \
        [string match *photoreceptor.spice* $deck] [string match *bias_switch.spice* $deck] \
        [regexp {R2 b c 2k\s+R1 a b 1k} $deck] [string match *\$ROOT* $deck]
} -result [list {* title} ".include $header" ".include $netlist" 0 0 1 0]

test deck-2 {a cell that the netlist does not define keeps its include, and a missing one fails} -body {
    spice::deck "* title\n.include \$ROOT/cells/comparator.spice" $deckroot $header $netlist
} -returnCodes error -result {the deck includes cells/comparator.spice, which is not readable}

test deck-3 {a deck with no title line fails} -body {
    spice::deck "R1 a b 1k" $deckroot $header $netlist
} -returnCodes error -result {the deck has no title line}

test deck-4 {a missing netlist fails} -body {
    spice::deck "* title" $deckroot $header [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*none.spice is not a readable file}

test deck-5 {includes that loop fail} -body {
    set channel [open [file join $deckroot bench loop.inc] w]
    puts $channel ".include \$ROOT/bench/loop.inc"
    close $channel
    spice::deck "* title\n.include \$ROOT/bench/loop.inc" $deckroot $header $netlist
} -returnCodes error -result {includes nest deeper than 8}

file delete -force {*}[glob -nocomplain [file join [temporaryDirectory] model-*]]
cleanupTests
