# Sequencer bench: the Verilator testbench with the pixel model, then the Icarus reset test
source [file join [file dirname [file normalize [info script]]] lib logic.tcl]

set build build/sequencer_bench

# Runs a tool with its output in a log, and fails with the log's tail.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set tail ""
        if {[file isfile $log]} {
            set channel [open $log r]
            set tail [join [lrange [split [string trimright [read $channel]] \n] end-15 end] \n]
            close $channel
        }
        error "[lindex $args 0] failed, see $log:\n$tail"
    }
}

# Messages of failed checks, for the reader
proc report {log} {
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[string match "fail: *" $line] || [string match "unknown: *" $line]} {
            puts stderr "[file tail $log]: $line"
        }
    }
    close $channel
}

proc main {build} {
    foreach path {rtl/sequencer.sv bench/sequencer_tb.sv bench/sequencer_reset_tb.sv} {
        if {![file isfile $path]} {
            error "no $path, so the bench is not run from the project's root"
        }
    }

    set model [lsort [glob -nocomplain model/*.sv]]
    if {"model/pixel_model.sv" ni $model} {
        error "no model/pixel_model.sv"
    }
    set plusargs [logic::plusargs model/typical.args]

    file delete -force $build
    file mkdir $build

    # Verilator bench
    set bench_log [file join $build sequencer_tb.log]
    run [file join $build verilator.log] verilator --binary --timing -j 2 -Wno-fatal \
        --Mdir [file join $build verilator] --top-module sequencer_tb -o sequencer_tb \
        bench/sequencer_tb.sv rtl/sequencer.sv {*}$model
    run $bench_log [file join $build verilator sequencer_tb] {*}$plusargs

    # reset test
    set reset_log [file join $build sequencer_reset_tb.log]
    set image [file join $build sequencer_reset.vvp]
    run [file join $build iverilog.log] iverilog -g2012 -o $image \
        bench/sequencer_reset_tb.sv rtl/sequencer.sv
    run $reset_log vvp -n $image

    set results [logic::results $bench_log $reset_log]
    report $bench_log
    report $reset_log
    puts "failures = [dict get $results failures]"
    puts "unknown_outputs = [dict get $results unknown_outputs]"
}

if {[catch {main $build} message]} {
    puts stderr "sequencer bench: $message"
    exit 1
}
