# Our library and the kit's without our cells (kit-rest), so that each cell has one library.
read_liberty $::env(OURS)
read_liberty $::env(KIT)
read_verilog $::env(NETLIST)
link_design mixed
create_clock -name clock -period 1 [get_ports clock]
set_input_transition 0.05 [get_ports {clock a b reset}]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clock [get_ports {a b reset}]
set_output_delay 0 -clock clock [get_ports q]
set_load 0.005 [get_ports q]

foreach instance {first logic_gate second} {
    set cell [get_property [get_cells $instance] liberty_cell]
    puts "linked $instance [get_full_name $cell]"
}
report_checks -to second/D -path_delay max -fields {slew} -format full -digits 4
report_checks -to second/D -path_delay min -fields {slew} -format full -digits 4

# OpenSTA 3.1 crashes when a pin's figures are asked before any report
foreach pin {second/GATE} {
    foreach property {slew_max_rise slew_max_fall} {
        puts "figure $pin $property [get_property [get_pins $pin] $property]"
    }
}
