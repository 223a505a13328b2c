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
