# Port constraints of the proof block, one definition for place-and-route (hold repair,
# flow/pnr.tcl) and sign-off timing (flow/sta.tcl): inputs launched and outputs captured
# at the clock edge with 20% of the period outside the block, 0.1 ns input slews, 5 fF on
# every output.  usage: vtr_port_constraints PERIOD INPUTS (the clock named clk exists)
proc vtr_port_constraints {per inputs} {
  set_input_delay  -clock clk -max [expr {0.2 * $per}] $inputs
  set_input_delay  -clock clk -min 0 $inputs
  set_output_delay -clock clk -max [expr {0.2 * $per}] [all_outputs]
  set_output_delay -clock clk -min 0 [all_outputs]
  set_input_transition 0.1 $inputs
  set_load 0.005 [all_outputs]
}
