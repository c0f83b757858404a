# Datasheet plots of the pixel model at tt: 100 Hz flicker and the step contrast response
source [file join [file dirname [file normalize [info script]]] .. bench lib measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench lib logic.tcl]

namespace eval plots {
    variable binary build/model/model_tb
    variable folder build/model/plots
    variable levels {1e-10 100pA 1e-9 1nA 1e-8 10nA}
    variable depths {0.1 0.25 0.5}
    variable periods 4
    variable jobs 3

    # threshold sigma of make review-mismatch at tt, extracted pixel
    variable sigma {on 2.81 off 1.76}
    variable sigma_run "make review-mismatch, tt, 300 samples, extracted pixel"
}

# Normal distribution

# Cumulative normal distribution, from the rational approximation of erf in
# Abramowitz and Stegun, Handbook of Mathematical Functions, 7.1.26, whose
# error is below 1.5e-7
proc plots::phi {x} {
    if {![waves::is_number $x]} {
        error "phi needs a number, not \"$x\""
    }
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set series [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    set tail [expr {0.5 * $series * exp(-$z * $z)}]
    return [expr {$x >= 0 ? 1.0 - $tail : $tail}]
}

# Probability that a pixel fires on a step of contrast, all in percent
proc plots::probability {contrast threshold sigma} {
    foreach {name value} [list contrast $contrast threshold $threshold] {
        if {![waves::is_number $value]} {
            error "the $name must be a number, not \"$value\""
        }
    }
    measure::Positive sigma $sigma
    return [phi [expr {($contrast - $threshold) / $sigma}]]
}

# Rows of contrast, ON and OFF probability from 0 to stop percent
proc plots::contrast_curve {on_threshold off_threshold on_sigma off_sigma stop step} {
    measure::Positive stop $stop
    measure::Positive step $step
    set rows {}
    for {set index 0} {$index * $step <= $stop + 1e-9} {incr index} {
        set contrast [expr {$index * $step}]
        lappend rows [list $contrast \
            [probability $contrast $on_threshold $on_sigma] \
            [probability $contrast $off_threshold $off_sigma]]
    }
    return $rows
}

# Model runs

# Runs the commands, at most limit at a time, and returns their outputs in
# order. Every command runs to its end before a failure is raised.
proc plots::run_all {commands limit} {
    variable Ready
    if {![string is entier -strict $limit] || $limit < 1} {
        error "the limit must be a count of at least 1, not \"$limit\""
    }
    set outputs [lrepeat [llength $commands] ""]
    set failures {}
    set running [dict create]
    set next 0
    while {$next < [llength $commands] || [dict size $running]} {
        while {$next < [llength $commands] && [dict size $running] < $limit} {
            set command [lindex $commands $next]
            if {[catch {open |[list {*}$command 2>@1] r} channel]} {
                lappend failures "[lindex $command 0]: $channel"
            } else {
                fconfigure $channel -blocking 0
                fileevent $channel readable [list set [namespace current]::Ready $channel]
                dict set running $channel $next
            }
            incr next
        }
        if {![dict size $running]} {
            continue
        }

        vwait [namespace current]::Ready
        set channel $Ready
        set index [dict get $running $channel]
        lset outputs $index [lindex $outputs $index][read $channel]
        if {[eof $channel]} {
            dict unset running $channel
            fconfigure $channel -blocking 1
            if {[catch {close $channel}]} {
                set tail [lrange [split [string trim [lindex $outputs $index]] \n] end-5 end]
                lappend failures "[lrange [lindex $commands $index] 0 2] ... failed:\n[join $tail \n]"
            }
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $outputs
}

# Figures of a flicker run: ON per rising half period, OFF per falling
# half, and the totals of the other polarity in each half
proc plots::flicker_figures {log} {
    set figures [measure::log_figures $log {on_per_half off_per_half on_falling off_rising}]
    dict for {name value} $figures {
        if {$value < 0} {
            error "$name is negative in the flicker log: $value"
        }
    }
    foreach name {on_falling off_rising} {
        if {![string is entier -strict [dict get $figures $name]]} {
            error "$name is not a count in the flicker log: [dict get $figures $name]"
        }
    }
    return $figures
}

# Least step contrast of each polarity, which the plot's range must hold
proc plots::contrast_figures {log} {
    set figures [measure::log_figures $log {step_on_pct step_off_pct}]
    dict for {name value} $figures {
        if {$value <= 0 || $value >= 60} {
            error "$name is $value%, outside the plotted 0 to 60%"
        }
    }
    return $figures
}

# Tables and data files

proc plots::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plots::Format {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.3g $value]
}

proc plots::main {} {
    variable binary
    variable folder
    variable levels
    variable depths
    variable periods
    variable jobs
    variable sigma
    variable sigma_run

    foreach path {model/typical.args doc/plots/model.gp} {
        if {![file isfile $path]} {
            error "no $path, so the plots are not made from the project's root"
        }
    }
    if {![file executable $binary]} {
        error "no pixel model at $binary, run make model"
    }
    set plusargs [logic::plusargs model/typical.args]
    file mkdir $folder

    # model runs
    set commands [list [list $binary +run=contrast {*}$plusargs]]
    set cases {}
    foreach depth $depths {
        foreach {mean label} $levels {
            lappend cases $depth $label
            lappend commands [list $binary +run=flicker +mean=$mean +depth=$depth \
                +periods=$periods {*}$plusargs]
        }
    }
    set outputs [run_all $commands $jobs]
    set contrast [contrast_figures [lindex $outputs 0]]
    set flicker [dict create]
    foreach {depth label} $cases output [lrange $outputs 1 end] {
        dict set flicker $depth $label [flicker_figures $output]
    }

    # flicker data and table
    set labels [dict values $levels]
    set header [list depth_pct {*}[lmap label $labels {string cat on_ $label}] \
        {*}[lmap label $labels {string cat off_ $label}]]
    set data "[join $header]\n"
    set table "100 Hz flicker, pixel model at tt, $periods periods counted a case\n\n"
    append table "| Mean | Depth | ON per rising half | OFF per falling half\
        | ON while falling | OFF while rising |\n|---|---|---|---|---|---|\n"
    foreach depth $depths {
        set row [list [Format [expr {100 * $depth}]]]
        foreach polarity {on off} {
            foreach label $labels {
                lappend row [dict get $flicker $depth $label ${polarity}_per_half]
            }
        }
        append data "[join $row]\n"
        foreach label $labels {
            set figures [dict get $flicker $depth $label]
            append table "| [regsub {([pn]A)$} $label { \1}] | ±[Format [expr {100 * $depth}]]%\
                | [Format [dict get $figures on_per_half]]\
                | [Format [dict get $figures off_per_half]]\
                | [dict get $figures on_falling] | [dict get $figures off_rising] |\n"
        }
    }
    Write [file join $folder flicker.txt] $data

    # contrast curve and table
    set on_threshold [dict get $contrast step_on_pct]
    set off_threshold [dict get $contrast step_off_pct]
    set rows [contrast_curve $on_threshold $off_threshold \
        [dict get $sigma on] [dict get $sigma off] 60 0.2]
    Write [file join $folder contrast.txt] \
        "contrast_pct on off\n[join [lmap row $rows {join $row}] \n]\n"
    append table "\nStep contrast, threshold from the pixel model at tt, sigma from $sigma_run\n\n"
    append table "| Polarity | Threshold | Sigma |\n|---|---|---|\n"
    append table "| ON | [format %.2f $on_threshold]% | [dict get $sigma on]% |\n"
    append table "| OFF | [format %.2f $off_threshold]% | [dict get $sigma off]% |\n"
    Write [file join $folder figures.md] $table
    puts -nonewline $table

    # plots
    file delete doc/plots/flicker.png doc/plots/contrast_response.png
    set settings [join [list "data='$folder'" "out='doc/plots'" "periods=$periods" \
        "on_threshold=$on_threshold" "off_threshold=$off_threshold" \
        "on_sigma=[dict get $sigma on]" "off_sigma=[dict get $sigma off]" \
        "sigma_run='$sigma_run'"] "; "]
    if {[catch {exec gnuplot -e $settings doc/plots/model.gp 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    foreach plot {flicker contrast_response} {
        if {![file isfile doc/plots/$plot.png] || ![file size doc/plots/$plot.png]} {
            error "gnuplot wrote no doc/plots/$plot.png"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch plots::main message]} {
        puts stderr "model plots: $message"
        exit 1
    }
}
