# Worst setup and hold slack of the routed logic at each corner of the flow, one corner at a time, with
# the final SDC (its 5 % derate included) and the parasitics that the flow's final report used. Writes
# 6_corners.rpt beside the flow's reports, which benches/flow.py reads.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
if { [file exists $::env(RESULTS_DIR)/6_final.spef] } {
  read_spef $::env(RESULTS_DIR)/6_final.spef
  set parasitics "6_final.spef"
} else {
  estimate_parasitics -global_routing
  set parasitics "global route estimate"
}
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $out "parasitics: $parasitics"
foreach corner {slow fast} {
  foreach {name kind} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $kind]
    puts $out "${name}_slack_${corner}_ns = [format %.4f [expr {$slack * 1e9}]]"
  }
}
close $out
