plain low pulse on CLK of sg13g2_dfrbp_2, judged by Q alone
@header@
.param w=200p tr=@ramp@ new=1
vreset RESET_B 0 {vdd}
vd D 0 pwl(0 {(1-new)*vdd} 1n {(1-new)*vdd} {1n+tr} {new*vdd})
vclk CLK 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} 2n {vdd} {2n+tr} 0 {2n+w} 0 {2n+w+tr} {vdd})
x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 1f
cqn Q_N 0 1f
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
