input capacitance of @pin@ of @cell@ behind @driver@ with fan-out @fanout@ at @slew@ ps, @corner@ corner
@header@

@circuit@
@sources@

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
@measures@
.endc
.end
