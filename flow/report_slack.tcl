# ----------------------------------------------------------------------------
# report_slack.tcl  routed slack at one library corner
# ----------------------------------------------------------------------------

foreach name {REPORT_LIB REPORT_ODB REPORT_SPEF REPORT_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "report_slack: $name is unset or unreadable"
    exit 1
  }
}

# design
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)

# slack
report_units
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
