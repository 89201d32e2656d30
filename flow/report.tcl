# Worst slack or typical power of the routed logic

# Liberty once read stays, so flow.sh runs us once a corner.
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

source [file join [file dirname [info script]] read_design.tcl]
read_design $results/6_final.v $results/6_final.sdc $results/6_final.spef

proc figure { name value } {
  puts [format "%s %s = %.6g" $::corner $name $value]
}

if { $corner eq "typical" } {
  # The SDC times clk1g at the ring's fastest band; the lane runs it at 1 GHz (16 Gb/s, 16 bits
  # a cycle). Activity: des_data toggles 0.5 times a cycle, as scrambled data does, and every
  # other input, the register port among them, is quiet. OpenSTA propagates that through the
  # logic, so a register that changes only on its own, such as a free-running counter, counts
  # as quiet too.
  create_clock -name clk1g -period 1000 [get_ports clk1g]
  create_clock -name ref_clk -period 8000 [get_ports ref_clk]
  set_propagated_clock [all_clocks]
  set_power_activity -input -density 0
  set_power_activity -input_ports [get_ports {des_data[*]}] -density [expr {0.5 / 1000.0}]

  puts "typical: TT Liberty at 0.70 V and 25 C, clk1g 1000 ps, ref_clk 8000 ps,\
    des_data 0.5 toggles a cycle, other inputs quiet"
  report_power
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  figure internal_power_w $internal
  figure switching_power_w $switching
  figure leakage_power_w $leakage
  figure power_w $total
} else {
  set_propagated_clock [all_clocks]

  puts "$corner: setup and hold over all paths, derated and with propagated clocks"
  check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops
  report_checks -path_delay max -format full_clock_expanded
  report_checks -path_delay min -format full_clock_expanded
  # OpenSTA keeps times in seconds.
  figure setup_slack_ps [expr {[sta::worst_slack_cmd max] * 1e12}]
  figure hold_slack_ps [expr {[sta::worst_slack_cmd min] * 1e12}]
}
