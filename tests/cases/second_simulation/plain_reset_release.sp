plain release of RESET_B against the rising edge of CLK on sg13g2_dfrbp_2, judged by Q and Q_N
@header@
.param s=0 sign=@sign@ tw=@write_ramp@ trr=@release_ramp@ trc=@clock_ramp@ d0=@d_start@ d1=@d_written@
.param tclk=2.2n
.param trel={tclk + trc/2 + sign*s - trr/2}
vd D 0 pwl(0 {d0*vdd} 1n {d0*vdd} {1n+tw} {d1*vdd})
vreset RESET_B 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tw} 0 {trel} 0 {trel+trr} {vdd})
vclk CLK 0 pwl(0 0 {tclk} 0 {tclk+trc} {vdd})
x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2
cq Q 0 1f
cqn Q_N 0 1f
.control
set num_threads=1
foreach skew @skews@
  alterparam s = $skew
  reset
  tran 1p 4n 0 2p
  meas tran t_release when v(reset_b)=@vmid@ rise=1
  meas tran t_clock when v(clk)=@vmid@ rise=1
  let built = @sign@*(t_release - t_clock)
  echo plain skew=$skew built=$&built
  foreach node q q_n
    meas tran before find v($node) at=1.3n
    meas tran high max v($node) from=1.3n to=3.9n
    meas tran low min v($node) from=1.3n to=3.9n
    meas tran end find v($node) at=3.9n
    let delay = -1
    if (before - @vmid@)*(end - @vmid@) lt 0
      meas tran crossing when v($node)=@vmid@ cross=LAST from=1.3n to=3.9n
      let delay = crossing - t_clock
    end
    echo plain output=$node before=$&before high=$&high low=$&low end=$&end delay=$&delay
  end
  destroy all
end
.endc
.end
