# Wake-up bench: wake request to armed, and requests after arming
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post wakeup {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set vdd_logic [measure::setting SIGNOFF_VDD_LOGIC]
    set figures [measure::wakeup [file join $folder wakeup.txt] $vdd $vdd_logic]
    measure::print $figures {armed_us spurious}
}
