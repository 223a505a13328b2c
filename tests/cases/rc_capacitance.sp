input capacitance of sg13g2_dlhq_1 pin D from the delay of a resistor
@header@

vstep step 0 pwl(0 0 @edge_start@ 0 @edge_end@ {vdd})
vgate GATE 0 0

rsingle step d_single @resistance@
xsingle q_single d_single GATE VDD VSS sg13g2_dlhq_1
csingle q_single 0 @load@

rdouble step d_double @resistance_double@
xdouble q_double d_double GATE VDD VSS sg13g2_dlhq_1
cdouble q_double 0 @load@

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
meas tran delay_single trig v(step) val=@half@ rise=1 targ v(d_single) val=@half@ rise=1
meas tran delay_double trig v(step) val=@half@ rise=1 targ v(d_double) val=@half@ rise=1
print delay_single
print delay_double
.endc
.end
