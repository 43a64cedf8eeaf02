# ---------------------------------------------------------------------------
# sta.tcl  slack and derate of the routed logic, one corner
# ---------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# Design
read_liberty $::env(FLOW_LIB)
read_verilog $results/6_final.v
link_design  ratcol_cal_gated
read_spef    $results/6_final.spef
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Constraint checks
puts "==== checks"
check_setup -verbose -no_clock -no_input_delay -no_output_delay -unconstrained_endpoints -loops -generated_clocks

# Worst paths of every group
puts "==== setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
puts "==== hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4

# Derate read back
# The register paths are timed again with the derate removed, so the ratio of
# their arrivals is the derate that the timer applied, not the SDC's figure.
foreach {side edge} {late max early min} {
  set path  [lindex [find_timing_paths -path_delay $edge -from [all_registers -clock_pins] -group_path_count 1] 0]
  set pairs($side) [list [get_property $path startpoint] [get_property $path endpoint] $edge]
}
foreach side {late early} {
  lassign $pairs($side) start end edge
  puts "==== derate $side applied"
  report_checks -path_delay $edge -from $start -to $end -format full_clock_expanded -digits 6
}
set_timing_derate -early 1.0
set_timing_derate -late  1.0
foreach side {late early} {
  lassign $pairs($side) start end edge
  puts "==== derate $side removed"
  report_checks -path_delay $edge -from $start -to $end -format full_clock_expanded -digits 6
}
puts "==== end"
