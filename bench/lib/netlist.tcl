# Edits of a SPICE netlist for the review benches

namespace eval netlist {}

# Joins continuation lines, so that each card is one element
proc netlist::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# The photoreceptor with its loop cut at vpr. The gain stage keeps vpr; the
# feedback transistor's gate and Cc's terminal move to a new last port, vpr_fb.
# The feedback transistor is the NMOS with its gate on vpr and its source on
# pd; Cc is every cap_cmim between pd and vpr. A plain capacitor between pd and
# vpr, as an extraction writes for wiring, is feedback too and moves with Cc.
# Fails unless the transistor and a cap_cmim are found.
proc netlist::cut_photoreceptor {text name} {
    set inside 0
    set found {}
    set result {}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq "photoreceptor"} {
            if {[lsearch -exact [lrange $words 2 end] vpr] < 0} {
                error "the photoreceptor has no port vpr"
            }
            set inside 1
            lappend result [join [list .subckt $name {*}[lrange $words 2 end] vpr_fb]]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            lappend result ".ends $name"
            set inside 0
            break
        }
        set model [lsearch -inline -regexp $words {^sg13_hv_nmos$|^cap_cmim$}]
        if {[string match x* $keyword] && $model eq "sg13_hv_nmos"
                && [lindex $words 2] eq "vpr" && [lindex $words 3] eq "pd"} {
            lset words 2 vpr_fb
            lappend found feedback
        } elseif {[string match x* $keyword] && $model eq "cap_cmim"
                && [lsort [lrange $words 1 2]] eq {pd vpr}} {
            set index [expr {[lindex $words 1] eq "vpr" ? 1 : 2}]
            lset words $index vpr_fb
            lappend found cc
        } elseif {[string match c* $keyword] && [lsort [lrange $words 1 2]] eq {pd vpr}} {
            set index [expr {[lindex $words 1] eq "vpr" ? 1 : 2}]
            lset words $index vpr_fb
        }
        lappend result [join $words]
    }
    if {$inside} {
        error "the photoreceptor has no .ends"
    }
    if {![llength $result]} {
        error "no photoreceptor in the netlist"
    }
    if {"feedback" ni $found} {
        error "no feedback NMOS from vpr to pd in the photoreceptor"
    }
    if {"cc" ni $found} {
        error "no cap_cmim between pd and vpr in the photoreceptor"
    }
    return [join $result \n]
}

# Sets the value of a deck's own .param line. Fails unless exactly one line
# sets that parameter alone, so that no later line can override it.
proc netlist::set_param {text name value} {
    set lines [split $text \n]
    set found {}
    foreach index [lsearch -all -regexp $lines "^\\.param\\s+[string map {. \\.} $name]\\s*="] {
        lappend found $index
    }
    if {[llength $found] != 1} {
        error "the deck has [llength $found] .param lines for $name, not one"
    }
    if {![regexp "^\\.param\\s+$name\\s*=\\s*\\S+\\s*\$" [lindex $lines $found]]} {
        error "the .param line for $name sets more than $name"
    }
    lset lines $found ".param $name=$value"
    return [join $lines \n]
}
