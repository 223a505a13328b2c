sg13g2_inv_2 into a plain capacitor, beside its fan-out of four pins
@header@

vdrive drive 0 pwl(0 {vdd} @fall_start@ {vdd} @fall_end@ 0 @rise_start@ 0 @rise_end@ {vdd})
xdriver load drive VDD VSS sg13g2_inv_2
cload load 0 @load@

.control
set num_threads=1
tran @step@ @stop@ 0 @max_step@
meas tran rise trig v(drive) val=@half@ fall=1 targ v(load) val=@half@ rise=1
meas tran fall trig v(drive) val=@half@ rise=1 targ v(load) val=@half@ fall=1
print rise
print fall
.endc
.end
