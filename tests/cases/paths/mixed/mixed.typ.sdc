# clock of tree mixed at typ, written by degrade_correlator.paths.constraints
create_clock -name clock -period 1.0000 -waveform {0.0000 0.5000} [get_ports clock]
set_propagated_clock [all_clocks]
set_input_transition 0.0400 [get_ports clock]
set_clock_uncertainty 0.0300 [all_clocks]
set half_cycle_jitter 0.0200
set_timing_derate -early -clock -cell_delay 0.9500
set_timing_derate -late -clock -cell_delay 1.0500
