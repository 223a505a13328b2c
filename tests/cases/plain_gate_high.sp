plain high pulse on GATE of sg13g2_dlhq_1, judged by Q alone
@header@
.param w=200p tr=@ramp@ new=0
vd D 0 pwl(0 {(1-new)*vdd} 1n {(1-new)*vdd} {1n+tr} {new*vdd})
vgate GATE 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} 0.8n {vdd} {0.8n+tr} 0 2n 0 {2n+tr} {vdd} {2n+w} {vdd} {2n+w+tr} 0)
x1 Q D GATE VDD VSS sg13g2_dlhq_1
cq Q 0 1f
.control
set num_threads=1
alterparam new = @new@
foreach width @widths@
  alterparam w = $width
  reset
  tran 1p 4n 0 2p
  meas tran q_end find v(q) at=3.9n
  echo plain width=$width q_end=$&q_end
  destroy all
end
.endc
.end
