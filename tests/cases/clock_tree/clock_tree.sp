the clock tree of clock_tree.v at the @corner@ corner
@header@

xdriver net clock VDD VSS sg13g2_inv_2
xflop1 q1 net low high VDD VSS sg13g2_dfrbpq_1
xflop2 q2 net low high VDD VSS sg13g2_dfrbpq_1
xscan1 q3 qn3 net low high low low high VDD VSS sg13g2_sdfbbp_1
xscan2 q4 qn4 net low high low low high VDD VSS sg13g2_sdfbbp_1
xlatch1 q5 low net high VDD VSS sg13g2_dllrq_1
xlatch2 q6 low net high VDD VSS sg13g2_dllrq_1
xbuffer leaf net VDD VSS sg13g2_buf_4
xflop3 q7 qn7 leaf low high VDD VSS sg13g2_dfrbp_2
xflop4 q8 qn8 leaf low high VDD VSS sg13g2_dfrbp_2
cwire net 0 @wire@
cleaf leaf 0 @leaf_wire@

vlow low 0 0
vhigh high 0 {vdd}
vclock clock 0 pwl(0 0 @rise_start@ 0 @rise_end@ {vdd} @fall_start@ {vdd} @fall_end@ 0)

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
meas tran net_falling trig v(clock) val=@half@ rise=1 targ v(net) val=@half@ fall=1
meas tran net_rising trig v(clock) val=@half@ fall=1 targ v(net) val=@half@ rise=1
meas tran leaf_falling trig v(clock) val=@half@ rise=1 targ v(leaf) val=@half@ fall=1
meas tran leaf_rising trig v(clock) val=@half@ fall=1 targ v(leaf) val=@half@ rise=1
print net_falling
print net_rising
print leaf_falling
print leaf_rising
.endc
.end
