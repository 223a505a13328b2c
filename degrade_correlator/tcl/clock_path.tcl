# Times the clock path of tests/cases/clock_path against one written library.
# The library and netlist come from the environment variables CLOCK_PATH_LIBERTY and CLOCK_PATH_NETLIST.

proc required_file {name} {
  if {![info exists ::env($name)]} {
    error "environment variable $name is not set"
  }
  set path $::env($name)
  if {![file readable $path]} {
    error "$name: cannot read $path"
  }
  return $path
}

set liberty [required_file CLOCK_PATH_LIBERTY]
set netlist [required_file CLOCK_PATH_NETLIST]

read_liberty $liberty
read_verilog $netlist
link_design clock_path

# constraints
create_clock -name clock -period 4 [get_ports clock]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [all_inputs]
set_input_delay 0.5 -clock clock [get_ports {enable data reset_n}]
set_output_delay 0.5 -clock clock [get_ports q]
set_load 0.005 [get_ports q]

# reports
report_checks -path_delay min_max -to [get_cells flop] -format full_clock_expanded -digits 4
report_clock_latency -clocks clock -digits 4
report_check_types -min_pulse_width -verbose -max_count 8 -digits 4
