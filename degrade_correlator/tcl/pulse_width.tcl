# One pulse-width run of a clock tree at one corner, filled in by degrade_correlator.paths.sta.
read_liberty {@liberty}
read_verilog {@netlist}
link_design @module
read_sdc {@constraints}
read_spef {@parasitics}

# added latency
@latency

# clock gates
@disabled

report_check_types -min_pulse_width -verbose -digits 4 -max_count @count

# OpenSTA 3.1 crashes when a pin's arrivals are asked before any report
set arrivals [open {@arrivals} w]
foreach name {@sinks} {
    set pin [get_pins $name]
    set figures [list $name]
    foreach property {arrival_max_rise arrival_min_rise arrival_max_fall arrival_min_fall slew_max_rise slew_max_fall} {
        lappend figures [get_property $pin $property]
    }
    puts $arrivals [join $figures " "]
}
close $arrivals
