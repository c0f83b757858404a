# Function bench: errors of the whole circuit, each also named on stderr
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

measure::post function {
    set folder [measure::folder]
    set vdd [measure::setting SIGNOFF_VDD]
    set vdd_logic [measure::setting SIGNOFF_VDD_LOGIC]
    set figures [measure::function [file join $folder function.txt] $vdd $vdd_logic]
    foreach finding [dict get $figures findings] {
        lassign $finding rule t text
        puts stderr [format "function: %s at %.3f us, %s" $rule [expr {$t * 1e6}] $text]
    }
    measure::print $figures {errors}
}
