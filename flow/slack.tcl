# SLACK AT EACH CORNER
# The flow reports only the worst slack over both corners, so each corner is timed again
# here on the final database.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -format json -digits 4 \
      > $::env(REPORTS_DIR)/slack_${corner}_${delay}.json
  }
}
