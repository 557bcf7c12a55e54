# timing of the logic at one library corner with a 5% derate, before layout or routed
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design stave_ctrl
read_sdc $::env(SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[info exists ::env(SPEF)]} {
  # the routed design, with its extracted wires and its built clock trees
  read_spef $::env(SPEF)
  set_propagated_clock [all_clocks]
  report_parasitic_annotation -report_unannotated
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -from [get_ports {code[*]}] -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an unclocked register or an unconstrained endpoint would leave a path untimed
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops

# the code's half-cycle path on its own
set code_paths [find_timing_paths -from [get_ports {code[*]}] -path_delay max]
if {[llength $code_paths] == 0} {
  error "no timed path from the code"
}
set code_slack [sta::format_time [[lindex $code_paths 0] slack] 3]
puts "corner $::env(CORNER) setup [format %.3f [worst_slack -max]] hold [format %.3f [worst_slack -min]] code $code_slack"
