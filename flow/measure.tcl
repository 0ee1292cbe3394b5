# ONE CORNER OF A ROUTED DESIGN
# Only this corner's Liberty is loaded, so no clock latency from another corner leaks in. The
# top's list carries the lane's abstract view beside the cells.
foreach liberty $::env(ARTICL_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ARTICL_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ARTICL_SDC)
read_spef $::env(ARTICL_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set paths $::env(ARTICL_PATHS)
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout} > $paths.setup
report_checks -path_delay min -group_path_count 5 -digits 3 > $paths.hold
report_check_types -max_slew -max_capacitance -max_fanout -violators > $paths.electrical

# PHYSICAL
if {[info exists ::env(ARTICL_DRC)]} {
  drt::check_drc -output_file $::env(ARTICL_DRC)
  check_antennas -report_file $paths.antenna
  report_design_area
  report_cell_usage
}
