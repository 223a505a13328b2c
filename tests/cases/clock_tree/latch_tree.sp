the clock tree of latch_tree.v at the @corner@ corner
@header@

xdriver net clock VDD VSS sg13g2_buf_4
xlatch1 q1 low net VDD VSS sg13g2_dlhq_1
xlatch2 q2 low net VDD VSS sg13g2_dlhq_1
xlatch3 q3 low net VDD VSS sg13g2_dlhq_1
xlatch4 q4 low net VDD VSS sg13g2_dlhq_1
xlatch5 q5 low net VDD VSS sg13g2_dlhq_1
xlatch6 q6 low net VDD VSS sg13g2_dlhq_1
xlatch7 q7 low net VDD VSS sg13g2_dlhq_1
xlatch8 q8 low net VDD VSS sg13g2_dlhq_1
xinverter leaf net VDD VSS sg13g2_inv_2
xscan1 q9 qn9 leaf low high low low high VDD VSS sg13g2_sdfbbp_1
xscan2 q10 qn10 leaf low high low low high VDD VSS sg13g2_sdfbbp_1
cwire net 0 @wire@
cleaf leaf 0 @leaf_wire@

vlow low 0 0
vhigh high 0 {vdd}
vclock clock 0 pwl(0 0 @rise_start@ 0 @rise_end@ {vdd} @fall_start@ {vdd} @fall_end@ 0)

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
meas tran net_rising trig v(clock) val=@half@ rise=1 targ v(net) val=@half@ rise=1
meas tran net_falling trig v(clock) val=@half@ fall=1 targ v(net) val=@half@ fall=1
meas tran leaf_falling trig v(clock) val=@half@ rise=1 targ v(leaf) val=@half@ fall=1
meas tran leaf_rising trig v(clock) val=@half@ fall=1 targ v(leaf) val=@half@ rise=1
print net_falling
print net_rising
print leaf_falling
print leaf_rising
.endc
.end
