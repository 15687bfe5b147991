set sta_preset_clear_arcs_enabled 1
foreach lib $::env(CTRL_LIBS) {
  read_liberty $lib
}
read_verilog $::env(CTRL_NETLIST)
link_design zapduo_ctrl
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# reports
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay max -through [get_pins -hierarchical */RESET_B] -group_path_count 3 \
  -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures for run.sh
puts "sta_setup_slack = [format %.4f [worst_slack -max]]"
puts "sta_hold_slack = [format %.4f [worst_slack -min]]"
puts "sta_setup_problems = [expr {[check_setup -verbose] ? 0 : 1}]"
puts "sta_slew_violations = [sta::max_slew_violation_count]"
puts "sta_cap_violations = [sta::max_capacitance_violation_count]"
puts "sta_fanout_violations = [sta::max_fanout_violation_count]"
