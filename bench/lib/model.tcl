# Block figures for the pixel model, from the records of its block decks

source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {
    # photoreceptor steps: 20% up at 20 us
    variable step_ratio 1.2
    variable photoreceptor_step 20e-6

    # chain deck: hold released at 10 us, step on vpr at 40 us
    variable chain_step 40e-6

    # The amplifier's time constant is read where vdiff has moved by a fifth of
    # a twofold step, short of either comparator's trip.
    variable amplifier_level 0.2
}

# Gain per e-fold, time constant and damping at one light level
proc model::photoreceptor {path} {
    variable step_ratio
    variable photoreceptor_step
    set wave [waves::read $path]
    set times [waves::column $wave time]
    set response [fit::normalise $times [waves::column $wave vpr] $photoreceptor_step]
    set fitted [fit::second_order $response]
    set size [expr {[dict get $response final] - [dict get $response start]}]
    if {$size <= 0} {
        error "vpr falls on a step of light up in [file tail $path]"
    }
    return [dict create \
        gain_mv [expr {1e3 * $size / log($step_ratio)}] \
        tau_us [expr {1e6 * [dict get $fitted tau]}] \
        zeta [dict get $fitted zeta] \
        fit_rms [dict get $fitted rms]]
}

# Follower and amplifier gains and time constants for a step of vpr, and the
# amplifier's reset level, armed level and release step
proc model::chain {path} {
    variable chain_step
    variable amplifier_level
    set wave [waves::read $path]
    set times [waves::column $wave time]
    set end [lindex $times end]
    set t0 $chain_step
    if {$end < $t0 + 10e-6} {
        error "[file tail $path] ends at $end s, before the step has settled"
    }

    set responses [dict create]
    set sizes [dict create]
    foreach name {vpr vsf vdiff} {
        set response [fit::normalise $times [waves::column $wave $name] $t0]
        dict set responses $name $response
        dict set sizes $name [expr {[dict get $response final] - [dict get $response start]}]
    }
    set follower_tau [fit::lag [dict get $responses vpr] [dict get $responses vsf] 0.5]
    set amplifier_tau [fit::lag [dict get $responses vsf] [dict get $responses vdiff] $amplifier_level]

    set vdiff [waves::column $wave vdiff]
    set reset [waves::mean $times $vdiff 5e-6 9.5e-6]
    set armed [dict get $responses vdiff start]
    return [dict create \
        sf_gain [expr {[dict get $sizes vsf] / [dict get $sizes vpr]}] \
        sf_tau_us [expr {1e6 * $follower_tau}] \
        amp_gain [expr {-[dict get $sizes vdiff] / [dict get $sizes vsf]}] \
        amp_tau_us [expr {1e6 * $amplifier_tau}] \
        swing_v [dict get $sizes vdiff] \
        reset_v $reset \
        armed_v $armed \
        release_mv [expr {1e3 * ($armed - $reset)}]]
}

# Latency error of the model against the transistors, in percent of the latter
proc model::error_pct {model transistors} {
    foreach {name value} [list model $model transistors $transistors] {
        if {![waves::is_number $value] || $value <= 0} {
            error "the $name latency must be a positive number, not \"$value\""
        }
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}
