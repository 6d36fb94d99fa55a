kilonotch core_ratio: the drawn core's effective Cd/Ci2, Cx/Ci2 and Cr/Ci1, by charge over clocked cycles
.param T=50n dv=0.2 vcmv=0.9 vcmiv=0.6
* charge to about 0.03 %: the default tolerances lose 0.2 % a transfer
.options reltol=1e-5 chgtol=1e-17
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
Vcmi vcmi 0 {vcmiv}
Vinp vinp 0 {vcmv}
Vinn vinn 0 {vcmv}
Vdacp dacp 0 {vcmv}
Vdacn dacn 0 {vcmv}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
* phases: 1 ns non-overlap, delayed phases 0.5 ns late, from 20 Ohm drivers
Vp1 p1_s 0 PULSE(0 {vdd} 0.5n 0.1n 0.1n 23n {T})
Rp1 p1_s p1 20
Vp1b p1b_s 0 PULSE({vdd} 0 0.5n 0.1n 0.1n 23n {T})
Rp1b p1b_s p1b 20
Vp1d p1d_s 0 PULSE(0 {vdd} 1n 0.1n 0.1n 23n {T})
Rp1d p1d_s p1d 20
Vp1db p1db_s 0 PULSE({vdd} 0 1n 0.1n 0.1n 23n {T})
Rp1db p1db_s p1db 20
Vp2 p2_s 0 PULSE(0 {vdd} 25.5n 0.1n 0.1n 23n {T})
Rp2 p2_s p2 20
Vp2b p2b_s 0 PULSE({vdd} 0 25.5n 0.1n 0.1n 23n {T})
Rp2b p2b_s p2b 20
Vp2d p2d_s 0 PULSE(0 {vdd} 26n 0.1n 0.1n 23n {T})
Rp2d p2d_s p2d 20
Vp2db p2db_s 0 PULSE({vdd} 0 26n 0.1n 0.1n 23n {T})
Rp2db p2db_s p2db 20
* virtual grounds
Vs1p sum1p vcmi 0
Vs1n sum1n vcmi 0
Vs2p sum2p vcmi 0
Vs2n sum2n vcmi 0
* differential drive levels 0 +dv +dv 0 -dv -dv 0, stepped 10 ns into p1: out2 in cycles 1..6, out1 in 8..13
Vo2p out2p 0 PWL(0 {vcmv} 60n {vcmv} 61n {vcmv+dv/2} 160n {vcmv+dv/2} 161n {vcmv} 210n {vcmv} 211n {vcmv-dv/2} 310n {vcmv-dv/2} 311n {vcmv})
Vo2n out2n 0 PWL(0 {vcmv} 60n {vcmv} 61n {vcmv-dv/2} 160n {vcmv-dv/2} 161n {vcmv} 210n {vcmv} 211n {vcmv+dv/2} 310n {vcmv+dv/2} 311n {vcmv})
Vo1p out1p 0 PWL(0 {vcmv} 410n {vcmv} 411n {vcmv+dv/2} 510n {vcmv+dv/2} 511n {vcmv} 560n {vcmv} 561n {vcmv-dv/2} 660n {vcmv-dv/2} 661n {vcmv})
Vo1n out1n 0 PWL(0 {vcmv} 410n {vcmv} 411n {vcmv-dv/2} 510n {vcmv-dv/2} 511n {vcmv} 560n {vcmv} 561n {vcmv+dv/2} 660n {vcmv+dv/2} 661n {vcmv})
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
* one unit alone, for the raw coupling: Ci2 less eight of these
XCref uref 0 sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
Vuref uref 0 PULSE(0 {dv} 1n 1n 1n 1u 2u)
.control
set num_threads=1
save i(Vs1p) i(Vs1n) i(Vs2p) i(Vs2n) i(Vuref) v(out2p) v(out2n) v(uref)
tran 0.05n 700n
* charge into each summing pair, differential, one cycle from 2 ns before p1 rises
let w0 = -2n
foreach k 1 2 4 5 8 9 11 12
  let t0 = $k*50n + w0
  let t1 = t0 + 50n
  meas tran q1p_$k integ i(Vs1p) from=$&t0 to=$&t1
  meas tran q1n_$k integ i(Vs1n) from=$&t0 to=$&t1
  meas tran q2p_$k integ i(Vs2p) from=$&t0 to=$&t1
  meas tran q2n_$k integ i(Vs2n) from=$&t0 to=$&t1
end
* out2 driven: Ci2 from the steps (cycles 1, 4), Cd and Cr from the samples (2, 5)
let ci2 = ((q2p_4 - q2n_4) - (q2p_1 - q2n_1))/2
let cd = ((q2p_5 - q2n_5) - (q2p_2 - q2n_2))/2
let cr = ((q1p_5 - q1n_5) - (q1p_2 - q1n_2))/2
* out1 driven: Ci1 from the steps (8, 11), Cx from the samples (9, 12)
let ci1 = ((q1p_11 - q1n_11) - (q1p_8 - q1n_8))/2
let cx = ((q2p_12 - q2n_12) - (q2p_9 - q2n_9))/2
let cd_ci2 = cd/ci2
let cx_ci2 = cx/ci2
let cr_ci1 = -cr/ci1
let cd_ci2_err_pct = 100*(cd_ci2/2 - 1)
let cx_ci2_err_pct = 100*(cx_ci2/2 - 1)
let cr_ci1_err_pct = 100*(cr_ci1 - 1)
* raw coupling out2 onto sum2, beside Ci2's eight units
meas tran qu integ i(Vuref) from=0 to=10n
meas tran vu find v(uref) at=10n
meas tran vo2p find v(out2p) at=100n
meas tran vo2n find v(out2n) at=100n
let dvv = vo2p - vo2n
let cunit_ff = abs(qu)/vu*1e15
let ci2_ff = abs(ci2)/dvv*1e15
let out2_sum2_extra_ff = ci2_ff - 8*cunit_ff
echo "cd_ci2 = $&cd_ci2"
echo "cx_ci2 = $&cx_ci2"
echo "cr_ci1 = $&cr_ci1"
echo "cd_ci2_err_pct = $&cd_ci2_err_pct"
echo "cx_ci2_err_pct = $&cx_ci2_err_pct"
echo "cr_ci1_err_pct = $&cr_ci1_err_pct"
echo "unit_ff = $&cunit_ff"
echo "ci2_eff_ff = $&ci2_ff"
echo "out2_sum2_extra_ff = $&out2_sum2_extra_ff"
.endc
.end
