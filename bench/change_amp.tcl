# Change amplifier bench: release offset and step overshoot
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post change_amp {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set figures [measure::change_amp [file join $folder change_amp.txt] $vdd]
    measure::print $figures {overshoot_pct release_mv}
}
