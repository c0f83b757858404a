# Photoreceptor phase margin: cuts the loop in the run's own netlist and runs
# bench/phase_margin.spice on it in the run's folder
source [file join [file dirname [file normalize [info script]]] lib netlist.tcl]
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post phase_margin {
    set folder [measure::folder]
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not a readable file"
        }
    }

    set channel [open $::env(SIGNOFF_NETLIST)]
    set cells [read $channel]
    close $channel
    set cut [netlist::cut_photoreceptor $cells photoreceptor_cut]

    set channel [open [file join $root bench phase_margin.spice]]
    set template [read $channel]
    close $channel
    set template [string map [list \$ROOT $root] $template]
    if {[info exists ::env(SIGNOFF_IPH)]} {
        set template [netlist::set_param $template iph [measure::setting SIGNOFF_IPH]]
    }
    set lines [split $template \n]
    set deck [lindex $lines 0]\n
    append deck ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append deck $cut\n
    append deck [join [lrange $lines 1 end] \n]

    set log [spice::run $folder phase_margin $deck]
    set names {phase_margin_deg crossover_khz dc_loop_gain_db dc_loop_phase_deg}
    measure::print [measure::log_figures $log $names] $names
}
