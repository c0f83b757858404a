# Latency bench: first request after a step of SIGNOFF_RATIO
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post latency {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set ratio [measure::setting SIGNOFF_RATIO]
    set figures [measure::latency [file join $folder latency.txt] $vdd $ratio]
    measure::print $figures {first_us wrong requests}
}
