plain edge of D near the closing edge of sg13g2_dlhq_1, judged by Q alone
@header@
.param skew=500p tr=@ramp@ new=1
vd D 0 pwl(0 {(1-new)*vdd} {2n-skew} {(1-new)*vdd} {2n-skew+tr} {new*vdd})
vgate GATE 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} 2n {vdd} {2n+tr} 0)
x1 Q D GATE VDD VSS sg13g2_dlhq_1
cq Q 0 1f
.control
set num_threads=1
alterparam new = @new@
foreach value @skews@
  alterparam skew = $value
  reset
  tran 1p 4n 0 2p
  meas tran q_end find v(q) at=3.9n
  meas tran q_low min v(q) from=1.5n to=3.9n
  meas tran q_high max v(q) from=1.5n to=3.9n
  let dq = -1
  if (q_end - @half@)*(2*@new@ - 1) gt 0
    meas tran tq when v(q)=@half@ cross=LAST from=1n to=3.9n
    let dq = tq - (2n - $value + @half_ramp@)
  end
  echo plain skew=$value q_end=$&q_end q_low=$&q_low q_high=$&q_high dq=$&dq
  destroy all
end
.endc
.end
