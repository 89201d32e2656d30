# One stage's netlist into OpenSTA, with the corner's Liberty

proc read_design { netlist sdc { spef "" } } {
  suppress_msg 1212
  foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
  }
  read_verilog $netlist
  link_design cdr_logic
  if { $spef ne "" } {
    read_spef $spef
  }
  read_sdc $sdc
}
