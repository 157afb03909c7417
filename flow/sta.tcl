# ----------------------------------------------------------------------------
# sta.tcl   slack and route checks of the routed controller
# ----------------------------------------------------------------------------

# Run through the flow's `make run`, which exports config.mk, with
# STA_CORNER set to slow or fast. One Liberty corner is loaded per session.
set corner [string toupper $::env(STA_CORNER)]
set spef   $::env(RESULTS_DIR)/6_final_$::env(STA_CORNER).spef

# Design
foreach lib $::env(${corner}_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Parasitics
# extract_parasitics alone does not annotate the timer, so the SPEF is
# written and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(${corner}_RCX_RULES)
write_spef $spef
read_spef $spef

# Paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Routes
check_antennas
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
