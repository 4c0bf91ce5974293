# CORNERS
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}

# ROUTED BLOCK
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# The kit's extraction rules have a single corner, so both corners read the same SPEF.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(CTRL_RESULTS)/6_final.spef
}

# REPORTS
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
  foreach path {max min} {
    report_checks -path_delay $path -corner $corner -format full_clock_expanded -digits 4
    puts [format "worst %s %s %.4f" $corner $path [sta::worst_slack -$path -corner $corner]]
  }
}
