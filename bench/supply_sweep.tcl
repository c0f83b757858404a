# Supply sweep: requests after one move of the rail or of vss
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post supply_sweep {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set counts [measure::window_requests [file join $folder supply_sweep.txt] $vdd {move}]
    measure::print [dict create requests [dict get $counts move]] {requests}
}
