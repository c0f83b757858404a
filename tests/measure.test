# Tests of the bench measurements and their post scripts, on synthetic records

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib measure.tcl]

set vdd 3.3
set vdd_logic 1.2

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Synthetic records
#
# Signals are given in us as {pwl POINTS ?noise AMPLITUDE?}, POINTS being
# t v pairs held flat outside, or {fn LAMBDA} of t in us. Rows fall every
# step us, and every PWL corner is written twice, as ngspice does with its
# breakpoints.

# Repeatable noise in [-amplitude, amplitude], a function of the time only
proc noise {amplitude t} {
    expr {$amplitude * (2.0 * fmod(abs(sin($t * 12.9898 + 0.5) * 43758.5453), 1.0) - 1.0)}
}

proc synthesize {path stop step signals} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-9} {incr i} {
        lappend times [expr {$i * $step}]
    }
    dict for {name signal} $signals {
        if {[lindex $signal 0] eq "pwl"} {
            foreach {t v} [lindex $signal 1] {
                if {$t > 0 && $t < $stop} {
                    lappend times $t $t
                }
            }
        }
    }
    set times [lsort -real $times]

    set names time
    set columns [list [lmap t $times {expr {$t * 1e-6}}]]
    dict for {name signal} $signals {
        lappend names $name
        switch -- [lindex $signal 0] {
            pwl {
                set values [waves::pwl [lindex $signal 1] $times]
                if {[lindex $signal 2] eq "noise"} {
                    set amplitude [lindex $signal 3]
                    set values [lmap t $times v $values {expr {$v + [noise $amplitude $t]}}]
                }
            }
            fn {
                set values [lmap t $times {apply [lindex $signal 1] $t}]
            }
        }
        lappend columns $values
    }
    waves::write $path $names $columns
}

# PWL points of pulses from low to high, each start in us, with edges of
# edge us and a width of width us at the top
proc pulses {low high edge width starts} {
    set points [list 0 $low]
    foreach start $starts {
        lappend points $start $low [expr {$start + $edge}] $high \
            [expr {$start + $edge + $width}] $high [expr {$start + 2 * $edge + $width}] $low
    }
    return $points
}

# A fresh folder for one case's records
proc folder {name} {
    set path [file join [temporaryDirectory] measure-$name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs a post script with only the SIGNOFF_ settings given, and returns
# its exit code, stdout and stderr
proc post {bench settings} {
    global root
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set out [file join [temporaryDirectory] post-stdout.txt]
    set err [file join [temporaryDirectory] post-stderr.txt]
    try {
        set code 0
        if {[catch {exec [info nameofexecutable] [file join $root bench $bench.tcl] \
                > $out 2> $err} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set code [lindex $status 2]
        }
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    list $code [string trim [readFile $out]] [string trim [readFile $err]]
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of a post script's output as a dict
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc garble {folder name} {
    global cases
    file copy -force [file join $cases garbled.txt] [file join $folder $name]
}

# Threshold
#
# The photocurrent ramps exponentially from 1 nA, up or down, after a
# reset ending at 10 us, with a time constant of 100 us. Each request
# crosses half vdd where the photocurrent has reached the ratio given for
# it: by default req_on at 1.2 (20%) and an earlier req_off at 1.1, which
# must be ignored, in the up record, and req_off at 0.75 (25%) in the
# down record.

proc threshold_record {path direction crossings} {
    global vdd
    set tau 100.0
    set signals [dict create iph [list fn [list t \
        "expr {\$t < 10 ? 1e-9 : 1e-9 * exp($direction * (\$t - 10) / $tau)}"]]]
    foreach request {req_on req_off} {
        set starts {}
        if {[dict exists $crossings $request]} {
            set ratio [dict get $crossings $request]
            lappend starts [expr {10 + $tau * log($ratio) / $direction - 0.025}]
        }
        dict set signals $request [list pwl [pulses 0 $vdd 0.05 2 $starts]]
    }
    synthesize $path 80 0.1 $signals
}

proc threshold_records {folder {up {req_on 1.2 req_off 1.1}} {down {req_off 0.75}}} {
    threshold_record [file join $folder threshold_up.txt] 1 $up
    threshold_record [file join $folder threshold_down.txt] -1 $down
}

test threshold-known {contrast at the first request of each ramp} -body {
    set folder [folder threshold-known]
    threshold_records $folder
    set figures [measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd]
    list [near [dict get $figures on_pct] 20.0 0.02] [near [dict get $figures off_pct] 25.0 0.02]
} -result {1 1}

test threshold-swapped {up and down records swapped fail} -body {
    set folder [folder threshold-swapped]
    threshold_records $folder
    measure::threshold [file join $folder threshold_down.txt] \
        [file join $folder threshold_up.txt] $vdd
} -returnCodes error -match glob -result {req_on never rises in threshold_down.txt}

test threshold-wrong-polarity {an up ramp that only raises req_off fails} -body {
    set folder [folder threshold-polarity]
    threshold_records $folder {req_off 1.2}
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd
} -returnCodes error -result {req_on never rises in threshold_up.txt}

test threshold-wrong-polarity-off {a down ramp that only raises req_on fails} -body {
    set folder [folder threshold-polarity-off]
    threshold_records $folder {req_on 1.2} {req_on 0.75}
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd
} -returnCodes error -result {req_off never rises in threshold_down.txt}

test threshold-half-vdd {requests are judged at half of vdd} -body {
    # at vdd 8 V the 3.3 V pulses never reach half
    set folder [folder threshold-level]
    threshold_records $folder
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] 8.0
} -returnCodes error -result {req_on never rises in threshold_up.txt}

test threshold-missing-file {a missing record fails} -body {
    set folder [folder threshold-missing]
    threshold_records $folder
    file delete [file join $folder threshold_down.txt]
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd
} -returnCodes error -match glob -result {no waveform file *threshold_down.txt}

test threshold-garbled {a garbled record fails} -body {
    set folder [folder threshold-garbled]
    threshold_records $folder
    garble $folder threshold_up.txt
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd
} -returnCodes error -match glob -result {*not a number*}

test threshold-missing-column {a record without its request fails} -body {
    set folder [folder threshold-column]
    threshold_records $folder
    synthesize [file join $folder threshold_down.txt] 10 1 {iph {pwl {0 1e-9}} req_on {pwl {0 0}}}
    measure::threshold [file join $folder threshold_up.txt] \
        [file join $folder threshold_down.txt] $vdd
} -returnCodes error -match glob -result {*threshold_down.txt has no column req_off*}

test threshold-post {the post script prints both figures} -body {
    set folder [folder threshold-post]
    threshold_records $folder
    lassign [post threshold [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]] code out err
    set figures [figures $out]
    list $code [dict keys $figures] [near [dict get $figures on_pct] 20.0 0.02] \
        [near [dict get $figures off_pct] 25.0 0.02] $err
} -result {0 {on_pct off_pct} 1 1 {}}

test threshold-post-no-vdd {the post script fails without SIGNOFF_VDD} -body {
    set folder [folder threshold-post-vdd]
    threshold_records $folder
    post threshold [list SIGNOFF_DIR $folder]
} -result {1 {} {threshold: SIGNOFF_VDD is not set}}

test threshold-post-bad-vdd {the post script fails when SIGNOFF_VDD is not a number} -body {
    set folder [folder threshold-post-bad]
    threshold_records $folder
    post threshold [list SIGNOFF_DIR $folder SIGNOFF_VDD 3.3V]
} -result {1 {} {threshold: SIGNOFF_VDD is not a number: "3.3V"}}

test threshold-post-no-dir {the post script fails without SIGNOFF_DIR} -body {
    post threshold [list SIGNOFF_VDD $vdd]
} -result {1 {} {threshold: SIGNOFF_DIR is not set}}

test threshold-post-missing-file {the post script fails without its records} -body {
    lassign [post threshold [list SIGNOFF_DIR [folder threshold-post-empty] SIGNOFF_VDD $vdd]] \
        code out err
    list $code $out [string match {threshold: no waveform file *threshold_up.txt} $err]
} -result {1 {} 1}

# Latency
#
# A step of the photocurrent at 60 us with a 1 us edge. The right request
# pulses at 63, 70 and 100 us, crossing half vdd 5 ns after each start, and
# the other one at 80 us (inside the 50 us after the first) and at 130 us
# (after it). Pulses of both before the step are ignored.

proc latency_record {path ratio {stop 150} {right_starts {63 70 100}} {other_starts {80 130}}} {
    global vdd
    set right [pulses 0 $vdd 0.01 1 [concat 40 $right_starts]]
    set other [pulses 0 $vdd 0.01 1 [concat 30 $other_starts]]
    if {$ratio > 1} {
        set on $right
        set off $other
    } else {
        set on $other
        set off $right
    }
    synthesize $path $stop 0.1 [dict create \
        iph [list pwl [list 0 1e-9 60 1e-9 61 [expr {$ratio * 1e-9}]]] \
        req_on [list pwl $on] req_off [list pwl $off]]
}

test latency-on {first ON request, wrong and right counts, ratio 2} -body {
    set path [file join [folder latency-on] latency.txt]
    latency_record $path 2
    set figures [measure::latency $path $vdd 2]
    list [near [dict get $figures first_us] 3.005 0.001] [dict get $figures wrong] \
        [dict get $figures requests]
} -result {1 1 3}

test latency-off {first OFF request, wrong and right counts, ratio 0.5} -body {
    set path [file join [folder latency-off] latency.txt]
    latency_record $path 0.5 150 {67} {64 75 120}
    set figures [measure::latency $path $vdd 0.5]
    list [near [dict get $figures first_us] 7.005 0.001] [dict get $figures wrong] \
        [dict get $figures requests]
} -result {1 2 1}

test latency-other-ratio {any ratio above 1 asks for ON} -body {
    set path [file join [folder latency-three] latency.txt]
    latency_record $path 3
    dict get [measure::latency $path $vdd 3] requests
} -result 3

test latency-ratio-mismatch {a rising step judged as a fall fails} -body {
    set path [file join [folder latency-mismatch] latency.txt]
    latency_record $path 2
    measure::latency $path $vdd 0.5
} -returnCodes error -result {the photocurrent step at 60.000 us is a rise, but the ratio 0.5 asks for a fall}

test latency-wrong-polarity {only requests of the wrong polarity after a step fail} -body {
    set path [file join [folder latency-wrong] latency.txt]
    latency_record $path 2 150 {} {63 80}
    measure::latency $path $vdd 2
} -returnCodes error -result {no req_on request follows the step at 60.000 us}

test latency-short {a record ending before the 50 us window fails} -body {
    set path [file join [folder latency-short] latency.txt]
    latency_record $path 2 100 {63 70}
    measure::latency $path $vdd 2
} -returnCodes error -result {counting wrong requests for 50 us after the first needs the record to 113.005 us, but latency.txt ends at 100.000 us}

test latency-no-step {a flat photocurrent fails} -body {
    set path [file join [folder latency-flat] latency.txt]
    synthesize $path 150 0.1 [dict create iph {pwl {0 1e-9}} \
        req_on [list pwl [pulses 0 $vdd 0.01 1 63]] req_off {pwl {0 0}}]
    measure::latency $path $vdd 2
} -returnCodes error -result {the photocurrent has no step}

test latency-bad-ratio {a ratio of 1, zero, negative or not a number fails} -body {
    set path [file join [folder latency-ratio] latency.txt]
    latency_record $path 2
    lmap ratio {1 1.0 0 -2 two nan {}} {
        catch {measure::latency $path $vdd $ratio}
    }
} -result {1 1 1 1 1 1 1}

test latency-missing-column {a record without the photocurrent fails} -body {
    set path [file join [folder latency-column] latency.txt]
    synthesize $path 10 1 {req_on {pwl {0 0}} req_off {pwl {0 0}}}
    measure::latency $path $vdd 2
} -returnCodes error -match glob -result {*latency.txt has no column iph*}

test latency-garbled {a garbled record fails} -body {
    set folder [folder latency-garbled]
    garble $folder latency.txt
    measure::latency [file join $folder latency.txt] $vdd 2
} -returnCodes error -match glob -result {*not a number*}

test latency-post {the post script prints the three figures} -body {
    set folder [folder latency-post]
    latency_record [file join $folder latency.txt] 2
    lassign [post latency [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_RATIO 2.0]] \
        code out err
    list $code $out $err
} -result {0 {first_us = 3.005
wrong = 1
requests = 3} {}}

test latency-post-no-ratio {the post script fails without SIGNOFF_RATIO} -body {
    set folder [folder latency-post-ratio]
    latency_record [file join $folder latency.txt] 2
    post latency [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
} -result {1 {} {latency: SIGNOFF_RATIO is not set}}

test latency-post-ratio-one {the post script fails with a ratio of 1} -body {
    set folder [folder latency-post-one]
    latency_record [file join $folder latency.txt] 2
    post latency [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_RATIO 1]
} -result {1 {} {latency: the step ratio must be a positive number other than 1, not "1"}}

test latency-post-missing-file {the post script fails without its record} -body {
    lassign [post latency [list SIGNOFF_DIR [folder latency-post-none] SIGNOFF_VDD $vdd \
        SIGNOFF_RATIO 2]] code out err
    list $code [string match {latency: no waveform file *} $err]
} -result {1 1}

# Overshoot
#
# The photocurrent doubles at 10 us and falls back at 60 us. vpr rises
# from 1.0 V to a peak of 1.12 V and settles at 1.10 V (20%), then falls
# to 0.995 V and settles at 1.0 V (5%). The second case swaps the sizes.

proc overshoot_record {path vpr {iph {0 1e-9 10 1e-9 11 2e-9 60 2e-9 61 1e-9}}} {
    synthesize $path 100 0.1 [dict create iph [list pwl $iph] vpr [list pwl $vpr]]
}

set overshoot_rise_large {0 1.0 10 1.0 12 1.12 15 1.10 60 1.10 62 0.995 65 1.0}
set overshoot_fall_large {0 1.0 10 1.0 12 1.105 15 1.10 60 1.10 62 0.98 65 1.0}

test overshoot-rise-larger {the larger overshoot is on the rise} -body {
    set path [file join [folder overshoot-rise] overshoot.txt]
    overshoot_record $path $overshoot_rise_large
    set figures [measure::overshoot $path]
    list [near [dict get $figures pct] 20.0 1e-6] [near [dict get $figures first_pct] 20.0 1e-6] \
        [near [dict get $figures second_pct] 5.0 1e-6]
} -result {1 1 1}

test overshoot-fall-larger {the larger overshoot is on the fall} -body {
    set path [file join [folder overshoot-fall] overshoot.txt]
    overshoot_record $path $overshoot_fall_large
    set figures [measure::overshoot $path]
    list [near [dict get $figures pct] 20.0 1e-6] [near [dict get $figures first_pct] 5.0 1e-6] \
        [near [dict get $figures second_pct] 20.0 1e-6]
} -result {1 1 1}

test overshoot-none {a response without overshoot gives 0} -body {
    set path [file join [folder overshoot-none] overshoot.txt]
    overshoot_record $path {0 1.0 10 1.0 15 1.10 60 1.10 65 1.0}
    dict get [measure::overshoot $path] pct
} -result 0.0

test overshoot-one-edge {a single step fails} -body {
    set path [file join [folder overshoot-one] overshoot.txt]
    overshoot_record $path $overshoot_rise_large {0 1e-9 10 1e-9 11 2e-9}
    measure::overshoot $path
} -returnCodes error -result {the photocurrent has 1 steps, the bench needs exactly two (a rise and a fall back)}

test overshoot-three-edges {three steps fail} -body {
    set path [file join [folder overshoot-three] overshoot.txt]
    overshoot_record $path $overshoot_rise_large \
        {0 1e-9 10 1e-9 11 2e-9 60 2e-9 61 1e-9 80 1e-9 81 2e-9}
    measure::overshoot $path
} -returnCodes error -match glob -result {the photocurrent has 3 steps*}

test overshoot-flat {a vpr that does not move fails} -body {
    set path [file join [folder overshoot-flat] overshoot.txt]
    overshoot_record $path {0 1.0}
    measure::overshoot $path
} -returnCodes error -result {vpr does not move after the step at 10.000 us}

test overshoot-missing-column {a record without vpr fails} -body {
    set path [file join [folder overshoot-column] overshoot.txt]
    synthesize $path 10 1 {iph {pwl {0 1e-9}} vsf {pwl {0 1}}}
    measure::overshoot $path
} -returnCodes error -match glob -result {*overshoot.txt has no column vpr*}

test overshoot-post {the post script prints the larger overshoot} -body {
    set folder [folder overshoot-post]
    overshoot_record [file join $folder overshoot.txt] $overshoot_fall_large
    post overshoot [list SIGNOFF_DIR $folder]
} -result {0 {pct = 20} {}}

test overshoot-post-garbled {the post script fails on a garbled record} -body {
    set folder [folder overshoot-post-garbled]
    garble $folder overshoot.txt
    lassign [post overshoot [list SIGNOFF_DIR $folder]] code out err
    list $code $out [string match {overshoot: *not a number*} $err]
} -result {1 {} 1}

test overshoot-post-no-dir {the post script fails when SIGNOFF_DIR is not a folder} -body {
    post overshoot [list SIGNOFF_DIR [file join [temporaryDirectory] no-such-folder]]
} -match glob -result {1 {} {overshoot: SIGNOFF_DIR * is not a folder}}

# Change amplifier
#
# rst falls from 5.02 to 6.02 us, and the last row above 90% of vdd is
# at 5.1 us. vdiff settles at 1.50 V by 4 us and falls to 1.49 V as the
# switch opens (-10 mV), and vsf takes a 3 mV kick that settles back. At
# 20 us vsf steps up by 10 mV with a 1 us edge, under 10 uV of noise, and
# vdiff falls to 1.38 V and settles at 1.39 V (10% overshoot).

set change_vsf {0 0.5 5.8 0.5 5.9 0.503 6.2 0.5 20 0.5 21 0.51}
set change_vdiff {0 1.45 4 1.50 5.5 1.50 6.5 1.49 20 1.49 22 1.38 25 1.39}

proc change_record {path {vsf {}} {vdiff {}} {rst {0 3.3 5.02 3.3 6.02 0}}} {
    global change_vsf change_vdiff
    if {$vsf eq ""} {
        set vsf $change_vsf
    }
    if {$vdiff eq ""} {
        set vdiff $change_vdiff
    }
    synthesize $path 60 0.05 [dict create vdiff [list pwl $vdiff] \
        rst [list pwl $rst] vsf [list pwl $vsf noise 10e-6]]
}

test change-amp-known {release offset and step overshoot} -body {
    set path [file join [folder change-known] change_amp.txt]
    change_record $path
    set figures [measure::change_amp $path $vdd]
    list [near [dict get $figures release_mv] -10.0 1e-6] \
        [near [dict get $figures overshoot_pct] 10.0 1e-6]
} -result {1 1}

test change-amp-other-signs {a rising release and a falling step} -body {
    set path [file join [folder change-signs] change_amp.txt]
    change_record $path {0 0.5 20 0.5 21 0.49} {0 1.50 5.5 1.50 6.5 1.507 20 1.507 22 1.627 25 1.607}
    set figures [measure::change_amp $path $vdd]
    list [near [dict get $figures release_mv] 7.0 1e-6] \
        [near [dict get $figures overshoot_pct] 20.0 1e-6]
} -result {1 1}

test change-amp-step-edge {the vsf step is found at its start through the noise} -body {
    # a 10 mV step at 0.5 V and at 2 V, 10 uV of noise, 1 us edge at 20 us
    lmap level {0.5 2.0} {
        set path [file join [folder change-edge] vsf.txt]
        synthesize $path 60 0.01 [dict create \
            vsf [list pwl [list 0 $level 20 $level 21 [expr {$level + 0.01}]] noise 10e-6]]
        set wave [waves::read $path]
        set edges [waves::plateau_edges [waves::column $wave time] [waves::column $wave vsf] \
            $measure::vsf_rel]
        list [llength $edges] [near [lindex $edges 0 0] 20e-6 0.1e-6] [lindex $edges 0 1]
    }
} -result {{1 1 1} {1 1 1}}

test change-amp-no-step {a vsf with only the release kick fails} -body {
    set path [file join [folder change-no-step] change_amp.txt]
    change_record $path {0 0.5 5.8 0.5 5.9 0.503 6.2 0.5}
    measure::change_amp $path $vdd
} -returnCodes error -result {vsf has no step after the reset release at 5.100 us}

test change-amp-step-first {a step before the release is not taken} -body {
    set path [file join [folder change-early] change_amp.txt]
    change_record $path {0 0.5 2 0.5 3 0.51}
    measure::change_amp $path $vdd
} -returnCodes error -result {vsf has no step after the reset release at 5.100 us}

test change-amp-no-release {rst that never falls fails} -body {
    set path [file join [folder change-no-release] change_amp.txt]
    change_record $path {} {} {0 3.3}
    measure::change_amp $path $vdd
} -returnCodes error -result {rst never falls below 90% of vdd, so the reset is never released}

test change-amp-open-at-start {rst already low at the start fails} -body {
    set path [file join [folder change-open] change_amp.txt]
    change_record $path {} {} {0 0}
    measure::change_amp $path $vdd
} -returnCodes error -match glob -result {rst is already below 90% of vdd at the start*}

test change-amp-missing-column {a record without vsf fails} -body {
    set path [file join [folder change-column] change_amp.txt]
    synthesize $path 10 1 {vdiff {pwl {0 1}} rst {pwl {0 3.3}}}
    measure::change_amp $path $vdd
} -returnCodes error -match glob -result {*change_amp.txt has no column vsf*}

test change-amp-post {the post script prints both figures} -body {
    set folder [folder change-post]
    change_record [file join $folder change_amp.txt]
    post change_amp [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
} -result {0 {overshoot_pct = 10
release_mv = -10} {}}

test change-amp-post-bad-vdd {the post script fails on a vdd that is not a number} -body {
    set folder [folder change-post-vdd]
    change_record [file join $folder change_amp.txt]
    post change_amp [list SIGNOFF_DIR $folder SIGNOFF_VDD nan]
} -result {1 {} {change_amp: SIGNOFF_VDD is not a number: "nan"}}

test change-amp-post-garbled {the post script fails on a garbled record} -body {
    set folder [folder change-post-garbled]
    garble $folder change_amp.txt
    lassign [post change_amp [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]] code out err
    list $code $out [string match {change_amp: *not a number*} $err]
} -result {1 {} 1}

# Wake-up
#
# wake rises from 0 to 1.2 V between 5 and 6 us (half vdd_logic at 5.5
# us). hold falls from 3.3 V to 0 between 40 and 41.1 us (half vdd at
# 40.55 us), so armed_us is 35.05. req_off pulses at 60 us, inside the 50
# us after arming, and req_on at 100 us, after it.

proc wakeup_record {path {stop 120} {hold {0 3.3 40 3.3 41.1 0}} {req_on {100}} {req_off {60}}} {
    global vdd vdd_logic
    synthesize $path $stop 0.1 [dict create \
        wake [list pwl [list 0 0 5 0 6 $vdd_logic]] \
        hold [list pwl $hold] \
        req_on [list pwl [pulses 0 $vdd 0.01 1 $req_on]] \
        req_off [list pwl [pulses 0 $vdd 0.01 1 $req_off]]]
}

test wakeup-known {armed time and a spurious request} -body {
    set path [file join [folder wakeup-known] wakeup.txt]
    wakeup_record $path
    set figures [measure::wakeup $path $vdd $vdd_logic]
    list [near [dict get $figures armed_us] 35.05 1e-6] [dict get $figures spurious]
} -result {1 1}

test wakeup-quiet {no request in the window} -body {
    set path [file join [folder wakeup-quiet] wakeup.txt]
    wakeup_record $path 120 {0 3.3 40 3.3 41.1 0} {30 95} {20}
    dict get [measure::wakeup $path $vdd $vdd_logic] spurious
} -result 0

test wakeup-high-at-arming {a request already high when hold falls counts} -body {
    set path [file join [folder wakeup-high] wakeup.txt]
    wakeup_record $path 120 {0 3.3 40 3.3 41.1 0} {40} {}
    dict get [measure::wakeup $path $vdd $vdd_logic] spurious
} -result 1

test wakeup-levels {wake is judged at half vdd_logic and hold at half vdd} -body {
    # at vdd_logic 3.3 V wake never reaches half
    set path [file join [folder wakeup-levels] wakeup.txt]
    wakeup_record $path
    measure::wakeup $path $vdd 3.3
} -returnCodes error -result {wake never rises}

test wakeup-no-arming {hold that never falls fails} -body {
    set path [file join [folder wakeup-held] wakeup.txt]
    wakeup_record $path 120 {0 3.3}
    measure::wakeup $path $vdd $vdd_logic
} -returnCodes error -result {hold never falls after wake rose at 5.500 us}

test wakeup-short {a record ending inside the window fails} -body {
    set path [file join [folder wakeup-short] wakeup.txt]
    wakeup_record $path 80
    measure::wakeup $path $vdd $vdd_logic
} -returnCodes error -result {counting requests for 50 us after arming needs the record to 90.550 us, but wakeup.txt ends at 80.000 us}

test wakeup-missing-column {a record without hold fails} -body {
    set path [file join [folder wakeup-column] wakeup.txt]
    synthesize $path 10 1 {wake {pwl {0 0}} req_on {pwl {0 0}} req_off {pwl {0 0}}}
    measure::wakeup $path $vdd $vdd_logic
} -returnCodes error -match glob -result {*wakeup.txt has no column hold*}

test wakeup-post {the post script prints both figures} -body {
    set folder [folder wakeup-post]
    wakeup_record [file join $folder wakeup.txt]
    post wakeup [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic]
} -result {0 {armed_us = 35.05
spurious = 1} {}}

test wakeup-post-no-logic {the post script fails without SIGNOFF_VDD_LOGIC} -body {
    set folder [folder wakeup-post-logic]
    wakeup_record [file join $folder wakeup.txt]
    post wakeup [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
} -result {1 {} {wakeup: SIGNOFF_VDD_LOGIC is not set}}

test wakeup-post-garbled {the post script fails on a garbled record} -body {
    set folder [folder wakeup-post-garbled]
    garble $folder wakeup.txt
    lassign [post wakeup [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic]] \
        code out err
    list $code $out [string match {wakeup: *not a number*} $err]
} -result {1 {} 1}

# Function
#
# A run without errors, in us: wake rises at 10, drops for 0.4 us at 300
# and falls at 500 for good. hold falls at 45, rises at 301 after the
# drop, falls at 336 and rises at 501. The photocurrent doubles at 100
# and halves at 200. req_on pulses at 103 and req_off at 205, each
# acknowledged 0.25 us later and cleared 0.5 us after rising. The current
# from vdd is 120 nA while awake and 1 nA from 505. Each case changes one
# signal to make one error.

proc function_signals {} {
    global vdd vdd_logic
    dict create \
        wake [list pwl [list 0 0 10 0 10.01 $vdd_logic 300 $vdd_logic 300.01 0 300.4 0 \
            300.41 $vdd_logic 500 $vdd_logic 500.01 0]] \
        hold [list pwl [list 0 $vdd 45 $vdd 45.01 0 301 0 301.01 $vdd 336 $vdd 336.01 0 \
            501 0 501.01 $vdd]] \
        ack [list pwl [pulses 0 $vdd 0.01 0.44 {103.25 205.25}]] \
        req_on [list pwl [pulses 0 $vdd 0.01 0.49 {103}]] \
        req_off [list pwl [pulses 0 $vdd 0.01 0.49 {205}]] \
        iph {pwl {0 1e-9 100 1e-9 101 2e-9 200 2e-9 201 1e-9}} \
        ivdd {pwl {0 1e-9 10 1e-9 11 120e-9 500 120e-9 505 1e-9}}
}

proc function_run {name changes {stop 530}} {
    global vdd vdd_logic
    set path [file join [folder function-$name] function.txt]
    synthesize $path $stop 0.1 [dict merge [function_signals] $changes]
    measure::function $path $vdd $vdd_logic
}

# The errors' count and their rules
proc function_errors {name changes {stop 530}} {
    set figures [function_run $name $changes $stop]
    list [dict get $figures errors] [lmap finding [dict get $figures findings] {lindex $finding 0}]
}

test function-clean {a run without errors} -body {
    function_errors clean {}
} -result {0 {}}

test function-e1 {hold not released after the wake drop} -body {
    function_errors e1 [list hold [list pwl [list 0 $vdd 45 $vdd 45.01 0 301 0 301.01 $vdd]]]
} -result {1 E1}

test function-e2-held {a request while hold is high} -body {
    function_errors e2-held [list req_on [list pwl [pulses 0 $vdd 0.01 0.49 {30 103}]]]
} -result {1 E2}

test function-e2-after-arming {a request within 50 us after hold falls} -body {
    function_errors e2-after [list req_off [list pwl [pulses 0 $vdd 0.01 0.49 {60 205}]]]
} -result {1 E2}

test function-e3-missed {no ON request after the rise} -body {
    function_errors e3-missed [list req_on {pwl {0 0}} \
        ack [list pwl [pulses 0 $vdd 0.01 0.44 {205.25}]]]
} -result {1 E3}

test function-e3-missed-and-wrong {no ON request, and an OFF request 50 us after the rise} -body {
    function_errors e3-missed-wrong [list req_on {pwl {0 0}} \
        req_off [list pwl [pulses 0 $vdd 0.01 0.49 {150 205}]] \
        ack [list pwl [pulses 0 $vdd 0.01 0.44 {205.25}]]]
} -result {2 {E3 E3}}

test function-e3-late {an ON request later than 20 us} -body {
    function_errors e3-late [list req_on [list pwl [pulses 0 $vdd 0.01 0.49 {125}]] \
        ack [list pwl [pulses 0 $vdd 0.01 0.44 {125.25 205.25}]]]
} -result {1 E3}

test function-e3-wrong {an OFF request after the rise} -body {
    function_errors e3-wrong [list req_off [list pwl [pulses 0 $vdd 0.01 0.49 {110 205}]]]
} -result {1 E3}

test function-e3-wrong-on-fall {an ON request after the fall} -body {
    function_errors e3-wrong-fall [list req_on [list pwl [pulses 0 $vdd 0.01 0.49 {103 230}]]]
} -result {1 E3}

test function-e3-small-step {a step under 1.5 times expects no request} -body {
    function_errors e3-small [list iph {pwl {0 1e-9 100 1e-9 101 1.4e-9 200 1.4e-9 201 1e-9}} \
        req_on {pwl {0 0}} ack [list pwl [pulses 0 $vdd 0.01 0.44 {205.25}]]]
} -result {0 {}}

test function-e3-large-step {a step over 1.5 times expects one} -body {
    function_errors e3-large [list iph {pwl {0 1e-9 100 1e-9 101 1.6e-9 200 1.6e-9 201 1e-9}} \
        req_on {pwl {0 0}} ack [list pwl [pulses 0 $vdd 0.01 0.44 {205.25}]]]
} -result {1 E3}

test function-e4 {a request still high 2 us after its ack} -body {
    function_errors e4 [list req_on [list pwl [pulses 0 $vdd 0.01 7 {103}]]]
} -result {1 E4}

test function-e5 {a request after the wake drop} -body {
    function_errors e5 [list req_on [list pwl [pulses 0 $vdd 0.01 0.49 {103 400}]]]
} -result {1 E5}

test function-e6 {vdd current stays up after wake falls} -body {
    function_errors e6 [list ivdd {pwl {0 1e-9 10 1e-9 11 120e-9}}]
} -result {1 E6}

test function-all-errors {every rule at once, in time order} -body {
    function_errors all [list \
        req_on [list pwl [pulses 0 $vdd 0.01 0.49 {30 103 230 400}]] \
        req_off [list pwl [pulses 0 $vdd 0.01 7 {60 205}]] \
        ivdd {pwl {0 1e-9 10 1e-9 11 120e-9}}]
} -result {6 {E2 E2 E4 E3 E5 E6}}

test function-end-e6 {a record ending inside the power-down window fails} -body {
    function_run end-e6 {} 505
} -returnCodes error -result {E6 (wake low for 12 us from 500.005 us) needs the record to 512.005 us, but function.txt ends at 505.000 us}

test function-end-e1 {a record ending inside the window after wake rises fails} -body {
    function_run end-e1 {} 360
} -returnCodes error -match glob -result {E1 (wake high for 100 us from 300.405 us) needs the record to 400.405 us*}

test function-end-e2 {a record ending inside the window after arming fails} -body {
    function_run end-e2 [list wake [list pwl [list 0 0 10 0 10.01 $vdd_logic]]] 360
} -returnCodes error -match glob -result {E2 (50 us after hold fell at 336.005 us) needs the record to 386.005 us*}

test function-end-e3 {a record ending inside the window after a step fails} -body {
    function_run end-e3 [list wake [list pwl [list 0 0 10 0 10.01 $vdd_logic]] \
        hold [list pwl [list 0 $vdd 45 $vdd 45.01 0]]] 150
} -returnCodes error -match glob -result {E3 (wrong requests after the rise at 100.000 us) needs the record to 153.005 us*}

test function-missing-column {a record without ivdd fails} -body {
    set path [file join [folder function-column] function.txt]
    synthesize $path 10 1 {wake {pwl {0 0}} hold {pwl {0 0}} ack {pwl {0 0}} req_on {pwl {0 0}} \
        req_off {pwl {0 0}} iph {pwl {0 1e-9}}}
    measure::function $path $vdd $vdd_logic
} -returnCodes error -match glob -result {*function.txt has no column ivdd*}

test function-post {the post script prints the count and names each error on stderr} -body {
    set folder [folder function-post]
    synthesize [file join $folder function.txt] 530 0.1 [dict merge [function_signals] \
        [list req_on [list pwl [pulses 0 $vdd 0.01 7 {103}]]]]
    post function [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic]
} -result {0 {errors = 1} {function: E4 at 103.255 us, request stuck: req_on still high 2 us after ack rose}}

test function-post-no-logic {the post script fails without SIGNOFF_VDD_LOGIC} -body {
    set folder [folder function-post-logic]
    synthesize [file join $folder function.txt] 530 0.1 [function_signals]
    post function [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
} -result {1 {} {function: SIGNOFF_VDD_LOGIC is not set}}

test function-post-short {the post script fails when a window runs past the record} -body {
    set folder [folder function-post-short]
    synthesize [file join $folder function.txt] 505 0.1 [function_signals]
    post function [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic]
} -result {1 {} {function: E6 (wake low for 12 us from 500.005 us) needs the record to 512.005 us, but function.txt ends at 505.000 us}}

test function-post-garbled {the post script fails on a garbled record} -body {
    set folder [folder function-post-garbled]
    garble $folder function.txt
    lassign [post function [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic]] \
        code out err
    list $code $out [string match {function: *not a number*} $err]
} -result {1 {} 1}

# Every post script on bad records

set post_records {
    threshold {threshold_up.txt threshold_down.txt}
    latency latency.txt
    overshoot overshoot.txt
    change_amp change_amp.txt
    wakeup wakeup.txt
    function function.txt
}
set post_settings [list SIGNOFF_VDD $vdd SIGNOFF_VDD_LOGIC $vdd_logic SIGNOFF_RATIO 2]

test post-bad-records {every post script fails on a missing, ragged, header-only or garbled record} -body {
    set results {}
    dict for {bench records} $post_records {
        foreach case {missing ragged.txt header_only.txt garbled.txt empty.txt} {
            set folder [folder post-$bench]
            if {$case ne "missing"} {
                foreach record $records {
                    file copy -force [file join $cases $case] [file join $folder $record]
                }
            }
            lassign [post $bench [concat $post_settings [list SIGNOFF_DIR $folder]]] code out err
            if {$code != 1 || $out ne "" || ![string match "$bench: *" $err]} {
                lappend results "$bench $case: $code {$out} {$err}"
            }
        }
    }
    join $results \n
} -result {}

foreach name [glob -nocomplain -directory [temporaryDirectory] measure-* post-std*.txt] {
    file delete -force $name
}
# Figures from an ngspice log

set phase_log "Circuit: * run at tt\nphase_margin_deg = 57.6\ncrossover_khz = 4180.8\nNo. of Data Rows : 1\n"

test measure-log-figures {figures come back by name, in the order asked} -body {
    measure::log_figures $phase_log {crossover_khz phase_margin_deg}
} -result {crossover_khz 4180.8 phase_margin_deg 57.6}

test measure-log-figures-exact-name {a name is matched whole, not as a prefix} -body {
    measure::log_figures "phase_margin_deg_max = 90\nphase_margin_deg = 45\n" phase_margin_deg
} -result {phase_margin_deg 45}

test measure-log-figures-missing {a figure missing from the log fails} -body {
    measure::log_figures $phase_log {phase_margin_deg dc_loop_gain_db}
} -returnCodes error -result {no dc_loop_gain_db in the log}

test measure-log-figures-garbled {a value that is no number fails} -body {
    measure::log_figures "phase_margin_deg = \n" phase_margin_deg
} -returnCodes error -result {phase_margin_deg is not a number in the log: ""}

test measure-log-figures-twice {a figure printed twice fails} -body {
    measure::log_figures "phase_margin_deg = 50\nphase_margin_deg = 60\n" phase_margin_deg
} -returnCodes error -result {phase_margin_deg is printed 2 times in the log}

cleanupTests
