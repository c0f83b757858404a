# Event charge bench: charge from vdd and crowbar time of each event
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post event_charge {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set figures [measure::event_charge [file join $folder event_charge.txt] $vdd]
    measure::print $figures {charge_on_pc charge_off_pc crowbar_on_us crowbar_off_us}
}
