# Supply sweep summary: the smallest move of the rail or of vss that raises
# a request, at each corner, edge and direction, from the values.csv of the
# supply_sweep runs that make review-supply leaves
#
#   tclsh bench/supply_summary.tcl MOVES VALUES.CSV ...
#
# MOVES is the list of sizes swept each way, in V, separated by commas.
# The table goes to stdout. A size of the list that gave no value fails.
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

proc edge_text {edge} {
    if {$edge >= 1e-3} {
        return "[format %g [expr {$edge * 1e3}]] ms"
    }
    return "[format %g [expr {$edge * 1e6}]] us"
}

proc smallest_text {record} {
    set smallest [dict get $record smallest_mv]
    if {$smallest ne ""} {
        set text "[format %g $smallest] mV"
    } elseif {[dict get $record largest_mv] ne ""} {
        set text "none to [format %g [dict get $record largest_mv]] mV"
    } else {
        set text "no run"
    }
    set missing [dict get $record missing]
    if {[llength $missing]} {
        append text " (no value at [join [lmap size $missing {format %g [expr {$size * 1e3}]}] {, }] mV)"
    }
    return $text
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh bench/supply_summary.tcl MOVES VALUES.CSV ..."
    exit 2
}
measure::post supply_summary {
    set moves [split [lindex $argv 0] ,]
    set rows {}
    foreach path [lrange $argv 1 end] {
        if {[catch {open $path r} channel]} {
            error "cannot read $path: $channel"
        }
        set lines [split [read $channel] \n]
        close $channel
        foreach line [lrange $lines 1 end] {
            set fields [split $line ,]
            if {[lindex $fields 0] eq "supply_sweep"} {
                lappend rows [lindex $fields 1] [lindex $fields 2]
            }
        }
    }
    if {![llength $rows]} {
        error "no supply_sweep values in [join [lrange $argv 1 end] {, }]"
    }
    set summary [measure::supply_sweep_summary $rows $moves]

    puts "| Corner | Move | Edge | Smallest up that raises a request | Smallest down |"
    puts "|---|---|---|---|---|"
    set incomplete 0
    foreach {up down} $summary {
        puts "| [dict get $up corner] | [dict get $up move] | [edge_text [dict get $up edge]] |\
            [smallest_text $up] | [smallest_text $down] |"
        if {[llength [dict get $up missing]] || [llength [dict get $down missing]]} {
            set incomplete 1
        }
    }
    if {$incomplete} {
        error "some moves of the list gave no value; see the table"
    }
}
