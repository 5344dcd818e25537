# Timing of the routed FSM at one corner

# Load the routed netlist with its parasitics
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design pawgap_cal
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List unconstrained endpoints and loops
check_setup -verbose

# Report the worst setup and hold paths
report_checks -path_delay max -fields {slew cap input_pin} -digits 3 > $env(REPORTS)/setup.rpt
report_checks -path_delay min -fields {slew cap input_pin} -digits 3 > $env(REPORTS)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(REPORTS)/electrical.rpt
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
