# Threshold bench: contrast at the first ON and OFF request of the ramps
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post threshold {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set figures [measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd]
    measure::print $figures {on_pct off_pct}
}
