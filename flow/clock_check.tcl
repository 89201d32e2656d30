# Clock pins of the synthesised logic against the constrained clocks, at the slow corner

set results $::env(FLOW_RESULTS)

source [file join [file dirname [info script]] read_design.tcl]
read_design $results/1_2_yosys.v $results/1_synth.sdc

proc figure { name value } {
  puts [format "slow %s = %.6g" $name $value]
}

# A clock whose period or pulses are shorter than a register's clock pin allows is in the wrong
# unit or wrong, and no placement or repair can meet it.
sta::redirect_string_begin
report_check_types -min_period -min_pulse_width -violators
set violations [sta::redirect_string_end]
puts $violations
figure clock_pin_violations [regexp -all {\(VIOLATED\)} $violations]

# Ideal clocks and no wires yet, so these are the logic's slacks before placement.
figure setup_slack_ps [expr {[sta::worst_slack_cmd max] * 1e12}]
figure hold_slack_ps [expr {[sta::worst_slack_cmd min] * 1e12}]
