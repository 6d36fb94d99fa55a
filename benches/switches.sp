kilonotch switches: on-resistance of kn_core's transmission gates at their signal levels
.param L=0.9 dv=5m ph1=0 ph1d=1 ph2=1 ph2d=1 rst=0 fin=1 fo1=1 fo2=1 fs=0 fo2lev=0
* phases and reset are at vdd or 0 as the parameters say
Vdd vdd 0 {vdd}
Vvcm vcm 0 {L}
Vvcmi vcmi 0 {L}
Vvinp vinp 0 {L+fin*dv}
Vvinn vinn 0 {L}
Vdacp dacp 0 {L}
Vdacn dacn 0 {L}
Vs1p sum1p 0 {L+fs*dv}
Vs1n sum1n 0 {L}
Vs2p sum2p 0 {L+fs*dv}
Vs2n sum2n 0 {L}
Vo1p out1p 0 {L+fo1*dv}
Vo1n out1n 0 {L}
Vo2p out2p 0 {L+fo2*dv}
Vo2n out2n 0 {L}
Vrst rst 0 {rst*vdd}
Vrstb rstb 0 {(1-rst)*vdd}
Vp1 p1 0 {ph1*vdd}
Vp1b p1b 0 {(1-ph1)*vdd}
Vp1d p1d 0 {ph1d*vdd}
Vp1db p1db 0 {(1-ph1d)*vdd}
Vp2 p2 0 {ph2*vdd}
Vp2b p2b 0 {(1-ph2)*vdd}
Vp2d p2d 0 {ph2d*vdd}
Vp2db p2db 0 {(1-ph2d)*vdd}
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
.control
set num_threads=1
* left-plate gates (vin, Cx, Cr/Cd): p1d, p2d and p2 on
foreach lev 0.65 0.9 1.15
  alterparam L = $lev
  reset
  op
  let r_vin = 0.5*5m/abs(i(Vvinp))
  let r_cx = 0.5*5m/abs(i(Vo1p))
  let r_cr = 5m/abs(i(Vo2p))
  echo "ron_ohm = $&r_vin"
  echo "ron_ohm = $&r_cx"
  echo "ron_ohm = $&r_cr"
  echo "ron_vin_ohm_at_$lev = $&r_vin"
  echo "ron_cx_ohm_at_$lev = $&r_cx"
  echo "ron_cr_cd_ohm_at_$lev = $&r_cr"
end
* top-plate gates: p1 and p2 on, left plates off; force sum1p and sum2p
alterparam ph1 = 1
alterparam ph1d = 0
alterparam ph2d = 0
alterparam fin = 0
alterparam fo1 = 0
alterparam fo2 = 0
alterparam fs = 1
foreach lev 0.55 0.6 0.65
  alterparam L = $lev
  reset
  op
  let r_t1 = 0.5*5m/abs(i(Vs1p))
  let r_t2 = 0.5*5m/abs(i(Vs2p))
  echo "ron_ohm = $&r_t1"
  echo "ron_ohm = $&r_t2"
  echo "ron_top1_ohm_at_$lev = $&r_t1"
  echo "ron_top2_ohm_at_$lev = $&r_t2"
end
* reset gates: p1 off, rst high
alterparam ph1 = 0
alterparam rst = 1
foreach lev 0.55 0.6 0.65
  alterparam L = $lev
  reset
  op
  let r_rs = 5m/abs(i(Vs1p))
  echo "ron_ohm = $&r_rs"
  echo "ron_reset_sum_ohm_at_$lev = $&r_rs"
end
alterparam fs = 0
alterparam fo1 = 1
foreach lev 0.65 0.9 1.15
  alterparam L = $lev
  reset
  op
  let r_ro = 5m/abs(i(Vo1p))
  echo "ron_ohm = $&r_ro"
  echo "ron_reset_out_ohm_at_$lev = $&r_ro"
end
.endc
.end
