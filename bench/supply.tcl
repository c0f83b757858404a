# Supply bench: requests in each window of rail and vss moves
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post supply {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set figures [measure::supply [file join $folder supply.txt] $vdd]
    measure::print $figures {requests_rail_up requests_rail_down requests_ripple
        requests_vss_up requests_vss_down requests}
}
