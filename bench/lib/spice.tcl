# ngspice decks that a command bench writes and runs in its own folder

namespace eval spice {}

# A deck of the project with the run's header and cells in front. Includes
# under $ROOT are read in place, to any depth, and a cell's include is dropped
# when the run's netlist already defines that subcircuit, as signoff does
# for its own decks.
proc spice::deck {template root header netlist} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path is not a readable file"
        }
    }
    set channel [open $netlist]
    set cells [read $channel]
    close $channel
    set defined {}
    foreach {line name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $cells] {
        lappend defined [string tolower $name]
    }

    set lines [split $template \n]
    if {![regexp {^\*} [lindex $lines 0]]} {
        error "the deck has no title line"
    }
    set deck "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    append deck [Inline [lrange $lines 1 end] $root $defined 0]
    return $deck
}

proc spice::Inline {lines root defined depth} {
    if {$depth > 8} {
        error "includes nest deeper than 8"
    }
    set text ""
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> path]} {
            append text [string map [list \$ROOT $root] $line]\n
            continue
        }
        if {[regexp {^cells/([^/]+)\.spice$} $path -> cell]
                && [string tolower $cell] in $defined} {
            continue
        }
        set file [file join $root $path]
        if {![file readable $file]} {
            error "the deck includes $path, which is not readable"
        }
        set channel [open $file]
        set included [read $channel]
        close $channel
        append text [Inline [split $included \n] $root $defined [expr {$depth + 1}]]
    }
    return $text
}

# Runs a deck in batch mode in folder, one thread, with the kit's OSDI
# models, and returns its log. A failed run or an error line in the log fails.
proc spice::run {folder name deck} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach module {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        append init "osdi '[file join $kit $module]'\n"
    }
    foreach {file text} [list .spiceinit $init $name.spice $deck] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.spice >& $name.log}]
    cd $here
    set log [file join $folder $name.log]
    if {$failed} {
        error "ngspice failed on $name.spice, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^Error.*$} $text line]} {
        error "ngspice, $name.spice: $line"
    }
    return $text
}
