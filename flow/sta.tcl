# OpenSTA on the routed zapduo_ctrl at one Liberty corner (flow/run.sh runs it once for slow and
# once for fast, so that only one corner is loaded at a time).  Reads the final netlist and its
# extracted parasitics and the project's own SDC (with its 5 % derate), propagates the built clock
# tree, and times paths through the registers' asynchronous clear too (SEN low clears the bit
# count, which gates the store at the next rise, and the read-back shifter, which selects SDO).
# Prints, for flow/run.sh to read:
#   sta_setup_slack = X        worst of setup and recovery, ns
#   sta_hold_slack = X         worst of hold and removal, ns
#   sta_setup_problems = N     1 if check_setup finds an unconstrained endpoint, a port with no
#                              delay, a clockless register, a loop or a bad generated clock
#   sta_slew_violations = N, sta_cap_violations = N, sta_fanout_violations = N   Liberty's limits
# Environment: CTRL_LIBS (Liberty files), CTRL_NETLIST, CTRL_SPEF, CTRL_SDC.
set sta_preset_clear_arcs_enabled 1
foreach lib $::env(CTRL_LIBS) {
  read_liberty $lib
}
read_verilog $::env(CTRL_NETLIST)
link_design zapduo_ctrl
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay max -through [get_pins -hierarchical */RESET_B] -group_path_count 3 \
  -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta_setup_slack = [format %.4f [worst_slack -max]]"
puts "sta_hold_slack = [format %.4f [worst_slack -min]]"
puts "sta_setup_problems = [expr {[check_setup -verbose] ? 0 : 1}]"
puts "sta_slew_violations = [sta::max_slew_violation_count]"
puts "sta_cap_violations = [sta::max_capacitance_violation_count]"
puts "sta_fanout_violations = [sta::max_fanout_violation_count]"
