# Photoreceptor phase margin: cuts the loop in the run's own netlist and runs
# bench/phase_margin.spice on it in the run's folder
source [file join [file dirname [file normalize [info script]]] lib netlist.tcl]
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

    # The kit's models need its OSDI modules. One thread a run.
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\n"
    foreach module {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        append init "osdi '[file join $kit $module]'\n"
    }
    foreach {name text} [list .spiceinit $init phase_margin.spice $deck] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    cd $folder
    if {[catch {exec ngspice -b phase_margin.spice >& phase_margin.log}]} {
        error "ngspice failed, see [file join $folder phase_margin.log]"
    }
    set channel [open phase_margin.log]
    set log [read $channel]
    close $channel
    if {[regexp -line {^Error.*$} $log line]} {
        error "ngspice: $line"
    }
    set names {phase_margin_deg crossover_khz dc_loop_gain_db dc_loop_phase_deg}
    measure::print [measure::log_figures $log $names] $names
}
