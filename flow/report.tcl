# ----------------------------------------------------------------------------
# report.tcl  corner timing of the routed logic
# ----------------------------------------------------------------------------
# Run by the stock flow's 'run' target, so RESULTS_DIR, REPORTS_DIR, SDC_FILE and
# the corners' Liberty lists come from flow/config.mk. The logic's power is measured
# from a gate-level run's activity by arolla/logic_power.py.

set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/7_corners.rpt

# ----------------------------------------------------------------------------
# Routed design
# ----------------------------------------------------------------------------
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc section { title } {
  upvar 1 report report
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

close [open $report w]

# ----------------------------------------------------------------------------
# Slack at the slow and fast corners
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
  section "$corner setup slack"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 3 >> $report
  section "$corner hold slack"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 3 >> $report
  section "$corner setup worst path"
  report_checks -scenes $corner -path_delay max -digits 3 >> $report
  section "$corner hold worst path"
  report_checks -scenes $corner -path_delay min -digits 3 >> $report
}

# ----------------------------------------------------------------------------
# Clock to output at the slow corner
# ----------------------------------------------------------------------------
# The loop outputs launch on clk rising; clkc is clk through one gate.
section "slow loop outputs"
report_checks -scenes slow -path_delay max -to [get_ports {samp dp[*] dn[*]}] \
  -group_path_count 100 -endpoint_path_count 1 -format end -digits 3 >> $report
section "slow comparator clock"
report_checks -scenes slow -path_delay max -from [get_ports clk] -to [get_ports clkc] \
  -format end -digits 3 >> $report
