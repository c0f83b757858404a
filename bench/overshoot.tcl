# Overshoot bench: photoreceptor response to a twofold step and back
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post overshoot {
    set folder [measure::folder]
    set figures [measure::overshoot [file join $folder overshoot.txt]]
    measure::print $figures {pct}
}
