# Required widths of every sink kind at one clock slew and one load on the gated clock; CLK to GCLK disabled so
# the gate's own CLK is checked.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sinks
create_clock -name clock -period 10 [get_ports clock]
set_input_transition $::env(SLEW_NS) [get_ports clock]
set_propagated_clock [all_clocks]
set_load $::env(GATED_LOAD_PF) [get_ports gated]
set_disable_timing -from CLK -to GCLK [get_cells gate]
report_check_types -min_pulse_width -verbose -digits 4 -max_count 20
