the clock net of clock_net.v at the @corner@ corner
@header@

xdriver net clock VDD VSS sg13g2_inv_2
xflop1 q1 net low high VDD VSS sg13g2_dfrbpq_1
xflop2 q2 net low high VDD VSS sg13g2_dfrbpq_1
xscan1 q3 qn3 net low high low low high VDD VSS sg13g2_sdfbbp_1
xscan2 q4 qn4 net low high low low high VDD VSS sg13g2_sdfbbp_1
xlatch1 q5 low net high VDD VSS sg13g2_dllrq_1
xlatch2 q6 low net high VDD VSS sg13g2_dllrq_1
xbuffer x net VDD VSS sg13g2_buf_4
cwire net 0 @wire@

vlow low 0 0
vhigh high 0 {vdd}
vclock clock 0 pwl(0 0 @rise_start@ 0 @rise_end@ {vdd} @fall_start@ {vdd} @fall_end@ 0)

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
meas tran falling trig v(clock) val=@half@ rise=1 targ v(net) val=@half@ fall=1
meas tran rising trig v(clock) val=@half@ fall=1 targ v(net) val=@half@ rise=1
print falling
print rising
.endc
.end
