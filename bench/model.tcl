# Model bench: block figures at this corner, the pixel model's twofold steps
# at 1 nA, and the same steps on the transistors
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib netlist.tcl]
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

proc Template {root name} {
    set channel [open [file join $root bench $name.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc Deck {root text} {
    return [spice::deck $text $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

# Times and one column of a record
proc Columns {path name} {
    set wave [waves::read $path]
    return [list [waves::column $wave time] [waves::column $wave $name]]
}

# One run of the model; its figures as a dict
proc Model {binary arguments names} {
    if {[catch {exec $binary {*}$arguments 2>@1} output]} {
        error "the pixel model failed: [string range $output 0 400]"
    }
    return [measure::log_figures $output $names]
}

measure::post model {
    set folder [measure::folder]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set vdd [measure::setting SIGNOFF_VDD]
    set binary [file join $root build model model_tb]
    if {![file executable $binary]} {
        error "no pixel model at $binary, run make model"
    }

    # photoreceptor at three light levels
    spice::run $folder model_photoreceptor [Deck $root [Template $root model_photoreceptor]]
    set figures [dict create]
    foreach level {100p 1n 10n} {
        set fitted [model::photoreceptor [file join $folder photoreceptor_$level.txt]]
        dict set figures pr_tau_${level}_us [dict get $fitted tau_us]
        dict set figures pr_zeta_$level [dict get $fitted zeta]
        if {$level eq "1n"} {
            dict set figures pr_gain_mv [dict get $fitted gain_mv]
        }
    }

    # follower and change amplifier, vpr stepped as by a twofold light change each way
    set vpr [waves::mean {*}[Columns [file join $folder photoreceptor_1n.txt] vpr] 18e-6 20e-6]
    set text [Template $root model_chain]
    set text [netlist::set_param $text level [format %.6g $vpr]]
    set text [netlist::set_param $text step \
        [format %.6g [expr {1e-3 * [dict get $figures pr_gain_mv] * log(2.0)}]]]
    spice::run $folder model_chain [Deck $root $text]
    foreach polarity {on off} {
        set chain($polarity) [model::chain [file join $folder chain_$polarity.txt]]
        foreach name {amp_gain amp_tau_us} {
            dict set figures ${name}_$polarity [dict get $chain($polarity) $name]
        }
    }
    foreach name {sf_gain sf_tau_us} {
        dict set figures $name [expr {0.5 * ([dict get $chain(on) $name] + [dict get $chain(off) $name])}]
    }
    dict set figures release_mv [dict get $chain(on) release_mv]

    # comparators and reset switch, vdiff moving from its armed level as after a
    # twofold step: the chain's time constant adds the light's 1 us edge (0.5 us
    # on average), the photoreceptor's 2 zeta tau and the two stages' own
    set text [Template $root model_comparator]
    set text [netlist::set_param $text armed [format %.6g [dict get $chain(on) armed_v]]]
    set text [netlist::set_param $text swing_on [format %.6g [expr {-[dict get $chain(on) swing_v]}]]]
    set text [netlist::set_param $text swing_off [format %.6g [dict get $chain(off) swing_v]]]
    foreach polarity {on off} {
        set tau [expr {0.5 + 2.0 * [dict get $figures pr_tau_1n_us] * [dict get $figures pr_zeta_1n]
            + [dict get $chain($polarity) sf_tau_us] + [dict get $chain($polarity) amp_tau_us]}]
        set text [netlist::set_param $text tau_$polarity [format %.4gu $tau]]
    }
    set log [spice::run $folder model_comparator [Deck $root $text]]
    set comparator [measure::log_figures $log \
        {on_trip_v off_trip_v on_delay_us off_delay_us refractory_us}]
    set reset [dict get $chain(on) reset_v]
    dict set figures on_trip_mv [expr {1e3 * ([dict get $comparator on_trip_v] - $reset)}]
    dict set figures off_trip_mv [expr {1e3 * ([dict get $comparator off_trip_v] - $reset)}]
    foreach name {on_delay_us off_delay_us refractory_us} {
        dict set figures $name [dict get $comparator $name]
    }

    # the model's steps and thresholds
    set arguments {}
    dict for {name value} $figures {
        lappend arguments +$name=[format %.6g $value]
    }
    set channel [open [file join $folder plusargs.txt] w]
    puts $channel [join $arguments \n]
    close $channel
    set on [Model $binary [list +run=step +ratio=2 {*}$arguments] first_us]
    set off [Model $binary [list +run=step +ratio=0.5 {*}$arguments] first_us]
    set thresholds [Model $binary [list +run=ramp {*}$arguments] {on_pct off_pct}]

    # the latency deck on the transistors
    foreach {name ratio} {on 2 off 0.5} {
        set text [netlist::set_param [Template $root latency] ratio $ratio]
        set run [file join $folder latency_$name]
        file mkdir $run
        spice::run $run latency [Deck $root $text]
        set transistors($name) [dict get \
            [measure::latency [file join $run latency.txt] $vdd $ratio] first_us]
    }

    set model_on [dict get $on first_us]
    set model_off [dict get $off first_us]
    dict set figures model_on_us $model_on
    dict set figures model_off_us $model_off
    dict set figures transistor_on_us $transistors(on)
    dict set figures transistor_off_us $transistors(off)
    dict set figures on_error_pct [model::error_pct $model_on $transistors(on)]
    dict set figures off_error_pct [model::error_pct $model_off $transistors(off)]
    dict set figures on_threshold_pct [dict get $thresholds on_pct]
    dict set figures off_threshold_pct [dict get $thresholds off_pct]
    measure::print $figures [dict keys $figures]
}
