# Worst slack after routing, each corner with the extracted parasitics and the SDC as committed
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)

check_setup -verbose
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set slack [worst_slack -corner $corner -$side]
    if {abs($slack) > 1e20} {
      error "no $side path is timed at the $corner corner"
    }
    puts [format "slack %s %s %.4f" $side $corner $slack]
    report_checks -corner $corner -path_delay $side -sort_by_slack -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/7_slack_${side}_${corner}.rpt
  }
}
