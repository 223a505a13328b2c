# Arrivals at the clock pins of one tree of this folder, filled in by tests/test_clock_tree_arrival.py.
read_liberty {@liberty@}
read_verilog {@netlist@}
link_design @module@

create_clock -name clock -period @period@ [get_ports clock]
set_propagated_clock [all_clocks]
set_input_transition @slew@ [get_ports clock]
set_load @wire@ [get_nets net]
set_load @leaf_wire@ [get_nets leaf]

# OpenSTA 3.1 crashes when a pin's arrivals are asked before any report
report_checks -path_delay min_max

foreach name {@pins@} {
  set pin [get_pins $name]
  puts "arrival $name [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]"
}
