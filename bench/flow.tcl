# Flow bench: the sequencer from RTL to GDS, then its slacks and violations

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib flow.tcl]

set work [file join $root build flow]
set reports [file join $work reports ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# run
file mkdir $work
set log [file join $work run.log]
if {[catch {exec sh [file join $root flow run.sh] >& $log} message]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-19 end] \n]
    fail "the flow failed ($message), see $log"
}

# figures
if {[catch {flow::figures $reports $logs} figures]} {
    fail $figures
}
puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
puts "violations = [dict get $figures violations]"
