# Tests of the start-up glitch count

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench startup.tcl]

proc case {name} {
    file join $::cases startup_$name.txt
}

proc count {name} {
    startup::glitches [case $name]
}

# clean ramps

test startup-clean-rail {rail first, drivers followed: no glitch} -body {
    count clean_rail
} -result 0

test startup-clean-logic {logic supply first, drivers followed: no glitch} -body {
    count clean_logic
} -result 0

# held low during the ramps

test startup-en-glitch {en at a third of the rail during the logic ramp counts} -body {
    count en_glitch
} -result 1

test startup-en-small {en at a fifth of the rail does not count} -body {
    count en_small
} -result 0

test startup-en-ramp {en judged against the rail at that instant, not its final value} -body {
    count en_ramp
} -result 1

test startup-en-low {en at half the rail counts from 0.5 V of rail} -body {
    count en_low
} -result 1

test startup-en-early {nothing is judged below 0.5 V of rail} -body {
    count en_early
} -result 0

test startup-request {a request during the ramps counts} -body {
    count request
} -result 1

# held high

test startup-hold-dip {hold at 56% of the rail counts} -body {
    count hold_dip
} -result 1

test startup-hold-small {hold at 83% of the rail does not count} -body {
    count hold_small
} -result 0

# following the drivers

test startup-en-missing {en that never falls after bias_en counts once} -body {
    count en_missing
} -result 1

test startup-en-late {en rising 1.5 us after its driver counts} -body {
    count en_late
} -result 1

test startup-en-prompt {en rising 0.7 us after its driver does not count} -body {
    count en_prompt
} -result 0

test startup-en-drop {en dropping out while bias_en is high counts} -body {
    count en_drop
} -result 1

test startup-hold-late {hold falling 1.5 us after hold_n counts} -body {
    count hold_late
} -result 1

# both orders

test startup-total-rail {a glitch in the rail-first run alone} -body {
    startup::total [case en_glitch] [case clean_logic]
} -result 1

test startup-total-logic {two glitches in the logic-first run alone} -body {
    list [count logic_two] [startup::total [case clean_rail] [case logic_two]]
} -result {2 2}

test startup-total-both {glitches in both runs add up} -body {
    startup::total [case en_glitch] [case logic_two]
} -result 3

# records that cannot be measured

test startup-missing {a missing record fails} -body {
    count no_such_run
} -returnCodes error -match glob -result {no waveform file *startup_no_such_run.txt}

test startup-garbled {a garbled record fails} -body {
    count garbled
} -returnCodes error -match glob -result {*startup_garbled.txt line 5: en is not a number*}

test startup-no-column {a record without hold fails} -body {
    count no_hold
} -returnCodes error -match glob -result {*has no column hold*}

test startup-no-drive {a driver that never switches fails} -body {
    count no_drive
} -returnCodes error -result {bias_in does not rise and fall again in startup_no_drive.txt}

test startup-early-drive {a driver switching before the rails are steady fails} -body {
    count early_drive
} -returnCodes error -match glob -result {the logic supply is at * V when a driver first rises at 7.00* us*}

test startup-post-missing {the post script fails without its records} -body {
    set folder [makeDirectory startup_empty]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $root bench startup.tcl]} message]
    unset env(SIGNOFF_DIR)
    list $code [string match "startup: no waveform file *" $message]
} -cleanup {
    removeDirectory startup_empty
} -result {1 1}

test startup-post {the post script prints the sum of both runs} -body {
    set folder [makeDirectory startup_run]
    file copy -force [case en_glitch] [file join $folder startup_rail_first.txt]
    file copy -force [case logic_two] [file join $folder startup_logic_first.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $root bench startup.tcl]]
    unset env(SIGNOFF_DIR)
    set output
} -cleanup {
    removeDirectory startup_run
} -result {glitches = 3}

cleanupTests
