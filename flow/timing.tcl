# Worst slacks of the routed sequencer at one corner, for openroad
#
# Each corner is timed in a session of its own, with only its Liberty loaded,
# so that the latency under the port budgets is that corner's own.

foreach name {SEQUENCER_CORNER SEQUENCER_LIB SEQUENCER_SDC RESULTS_DIR REPORTS_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(SEQUENCER_CORNER)
set results $::env(RESULTS_DIR)

# design and parasitics
read_liberty $::env(SEQUENCER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# worst slacks, then the paths behind them
set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_worst_slack -max -digits 3 > $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $report
