# Slack at each corner and power at typical, on the routed block with its extracted parasitics
set lib $::env(PLATFORM_DIR)/lib
set results $::env(RESULTS)
set report $::env(REPORT)

define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $results/6_final.odb
read_sdc $::env(PROJECT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Recovery and removal on rst_n count as setup and hold.
set sta_recovery_removal_checks_enabled 1

set out [open $report w]
foreach corner {slow fast} {
  puts $out "slack $corner setup = [sta::worst_slack -corner $corner -max]"
  puts $out "slack $corner hold = [sta::worst_slack -corner $corner -min]"
}
close $out

# The flow has no typical corner, so power is read here with the typical Liberty.
report_power -corner typ >> $report
