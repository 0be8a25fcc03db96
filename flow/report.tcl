# ----------------------------------------------------------------------------
# report.tcl  corner timing and typical power of the routed logic
# ----------------------------------------------------------------------------
# Run by the stock flow's 'run' target, so RESULTS_DIR, REPORTS_DIR, SDC_FILE and
# the corners' Liberty lists come from flow/config.mk.

set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/7_corners.rpt

# ----------------------------------------------------------------------------
# Routed design
# ----------------------------------------------------------------------------
define_corners slow fast typ
foreach corner {slow fast typ} {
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

# ----------------------------------------------------------------------------
# Power at the typical corner
# ----------------------------------------------------------------------------
# Counted over a conversion, the 49 registers make about five transitions a
# cycle, so every net gets 0.1 a cycle. A comparator output pulses once in each
# of 11 comparisons out of 14 cycles. rst_n is held high.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input_ports {cmp_p cmp_n} -activity 0.8 -duty 0.4
set_power_activity -input_ports rst_n -activity 0.0 -duty 1.0
section "typ power"
report_power -scene typ -digits 4 >> $report
