kilonotch settle: A2 settling in its integrating phase through the loop's largest step (Cd's plates move by 0.4 V, Cx sampled v1 = 0)
.include ../circuit/kn_core.spice
.include ../circuit/kn_rstlatch.spice
.include sources.inc
.param T=50n ibias=20u vstep=0.8
Vdd vdd 0 {vdd}
Iib vdd ibias {ibias}
* references through their buffers, decoupled at the pins
Xref vrefp vrefn vcm vcmi kn_refs
* inputs at rest from the IF stage; DAC plates at vcm through the switch's Ron
Xin vinp vinn kn_indrv amp=0
Rdp vcm dacp 1k
Rdn vcm dacn 1k
* clock: kn_clkdrv's buffer from a source whose eighth high phase (cycle 7, the measured p1)
* lasts 4 T/2, so that the value A2 settles to is known; 1 ns edges
Vck ck0 0 PWL(0 0 1n {vdd} {0.5*T} {vdd} {0.5*T+1n} 0 {T} 0 {T+1n} {vdd}
+ {1.5*T} {vdd} {1.5*T+1n} 0 {2*T} 0 {2*T+1n} {vdd} {2.5*T} {vdd} {2.5*T+1n} 0
+ {3*T} 0 {3*T+1n} {vdd} {3.5*T} {vdd} {3.5*T+1n} 0 {4*T} 0 {4*T+1n} {vdd}
+ {4.5*T} {vdd} {4.5*T+1n} 0 {5*T} 0 {5*T+1n} {vdd} {5.5*T} {vdd} {5.5*T+1n} 0
+ {6*T} 0 {6*T+1n} {vdd} {6.5*T} {vdd} {6.5*T+1n} 0 {7*T} 0 {7*T+1n} {vdd}
+ {9*T} {vdd} {9*T+1n} 0 {9.5*T} 0 {9.5*T+1n} {vdd})
Vbuf vb 0 {vdd}
XB1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1p ck1 ck0 vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2n clk ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2p clk ck1 vb vb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw clk 0 100f
* reset released in p2 of cycle 4
Vrst rst_int 0 PWL(0 {vdd} {4.6*T} {vdd} {4.6*T+0.2n} 0)
* A1 held (its outputs through about 1/(beta gm) of a closed loop): v1 = -vstep/4 while
* Cx samples in cycle 5, so v2 = +vstep/2 after cycle 6's p1; v1 = 0 while Cx and Cd sample
* in cycle 6, so cycle 7's p1 steps v2 by -2 v2 = -vstep (0.8 V: the loop's largest)
Va1p a1p 0 PWL(0 0.9 {5*T+5n} 0.9 {5*T+6n} {0.9-vstep/8} {6*T+5n} {0.9-vstep/8} {6*T+6n} 0.9)
Va1n a1n 0 PWL(0 0.9 {5*T+5n} 0.9 {5*T+6n} {0.9+vstep/8} {6*T+5n} {0.9+vstep/8} {6*T+6n} 0.9)
Ra1p a1p out1p 1k
Ra1n a1n out1n 1k
* A1's summing nodes held near vcmi
Rs1p vcmi sum1p 1k
Rs1n vcmi sum1n 1k
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd 0 kn_cmfb
Rcm1 cmc1 vbcm 1e9
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 ibias kn_clkgen
Xrst rst_int p2 p2b rst rstb vdd 0 kn_rstlatch
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
XA2 sum2n sum2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd 0 kn_cmfb
Xcmp out2p out2n strobe q qb vdd 0 kn_comparator
* a DC path for cmc2 at t = 0 only
Rcm2 cmc2 vbcm 1e9
.ic v(out2p)=0.9 v(out2n)=0.9
.control
set num_threads=1
save v(p1) v(p2) v(out1p) v(out1n) v(out2p) v(out2n) v(vdd) v(xa2.fp) v(xa2.fn) v(xa2.tail)
+ @m.xa2.xmcp.msky130_fd_pr__nfet_01v8[id] @m.xa2.xmcn.msky130_fd_pr__nfet_01v8[id]
+ @m.xa2.xmip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa2.xmin.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xa2.xmip.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xa2.xmin.msky130_fd_pr__pfet_01v8_lvt[gm]
+ v(sum2p) v(sum2n)
tran 20p 480n 0 0.1n
let vh = v(vdd)[0]/2
let v1 = v(out1p) - v(out1n)
let v2 = v(out2p) - v(out2n)
* cycle 6: the normal p1
meas tran tn1 when v(p1)=$&vh rise=1 td=295n
meas tran tn2 when v(p1)=$&vh fall=1 td=305n
let p1_ns = (tn2 - tn1)*1e9
* cycle 7: the stretched p1
meas tran tr when v(p1)=$&vh rise=1 td=345n
meas tran tf when v(p1)=$&vh fall=1 td=400n
let tend = tf - 0.2n
let tnorm = tr + p1_ns*1e-9
* the held values, as p2 opens (not the switching glitch at p1's rise)
meas tran tp2 when v(p2)=$&vh fall=1 td=345n
let thold = tp2 - 0.1n
meas tran v2beg find v2 at=$&thold
meas tran v1beg find v1 at=$&thold
meas tran v2fin find v2 at=$&tend
meas tran v2norm find v2 at=$&tnorm
let step_v = v2fin - v2beg
let band = abs(step_v)
* last crossings of the 1 % and 0.1 % bands about the settled value
let e3 = abs(v2 - v2fin) - 1e-3*band
let e2 = abs(v2 - v2fin) - 1e-2*band
meas tran t3 when e3=0 cross=last from=$&tr to=$&tend
meas tran t2 when e2=0 cross=last from=$&tr to=$&tend
let settle_ns = (t3 - tr)*1e9
let tau_ns = (t3 - t2)*1e9/ln(10)
* Cx and Cd at 2 Ci2 each: the value with infinite gain, from the sampled v1 and v2
let v2ideal = v2beg - 2*v1beg - 2*v2beg
let static_err_pct = 100*(v2fin - v2ideal)/band
let resid_p1_pct = 100*(v2norm - v2fin)/band
let dv2 = abs(deriv(v2))
meas tran slew max dv2 from=$&tr to=$&tnorm
let slew_v_per_ns = slew*1e-9
* the pair: tail and gm at balance (held); steered current = change of (idp - idn)/2
let idp = 1e6*@m.xa2.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
let idn = 1e6*@m.xa2.xmin.msky130_fd_pr__pfet_01v8_lvt[id]
let idd = (idp - idn)/2
meas tran idp0 find idp at=$&thold
meas tran idn0 find idn at=$&thold
meas tran idd0 find idd at=$&thold
let pair_tail_ua = abs(idp0 + idn0)
let isteer = abs(idd - idd0)
meas tran steermax max isteer from=$&tr to=$&tnorm
let pair_steer_ua = steermax
let pair_steer_frac = pair_steer_ua/(pair_tail_ua/2)
* the pair's input (inp - inn) and its largest change from balance
let vid = v(sum2n) - v(sum2p)
meas tran vid0 find vid at=$&thold
let dvid = abs(vid - vid0)
meas tran dvidmax max dvid from=$&tr to=$&tnorm
meas tran gmp0 find @m.xa2.xmip.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&thold
meas tran gmn0 find @m.xa2.xmin.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&thold
let pair_vid_mv = 1e3*dvidmax
let pair_gm_us = 1e6*(gmp0 + gmn0)/2
* the same step's steered current on the pair's small-signal gm
let pair_steer_lin_ua = 1e-3*pair_gm_us*pair_vid_mv/2
* onset: the step that steers the pair fully, linear in the step
let slew_onset_v = band*(pair_tail_ua/2)/pair_steer_lin_ua
* the same from the large-signal current (the pair compresses it)
let slew_onset_steer_v = band/pair_steer_frac
* no cascode cut off: A2's output branches and folding nodes through the step
let ibp = 1e6*@m.xa2.xmcp.msky130_fd_pr__nfet_01v8[id]
let ibn = 1e6*@m.xa2.xmcn.msky130_fd_pr__nfet_01v8[id]
meas tran ibpmin min ibp from=$&tr to=$&tnorm
meas tran ibnmin min ibn from=$&tr to=$&tnorm
let branch_min_ua = ibpmin
if ibnmin < ibpmin
  let branch_min_ua = ibnmin
end
meas tran fpmin min v(xa2.fp) from=$&tr to=$&tnorm
meas tran fnmin min v(xa2.fn) from=$&tr to=$&tnorm
meas tran fpmax max v(xa2.fp) from=$&tr to=$&tnorm
meas tran fnmax max v(xa2.fn) from=$&tr to=$&tnorm
let fold_vds_min_v = fpmin
if fnmin < fpmin
  let fold_vds_min_v = fnmin
end
let fold_max_v = fpmax
if fnmax > fpmax
  let fold_max_v = fnmax
end
let casp = v(out2n) - v(xa2.fp)
let casn = v(out2p) - v(xa2.fn)
meas tran cpmin min casp from=$&tr to=$&tnorm
meas tran cnmin min casn from=$&tr to=$&tnorm
let cascode_vds_min_v = cpmin
if cnmin < cpmin
  let cascode_vds_min_v = cnmin
end
let pairp = v(xa2.tail) - v(xa2.fp)
let pairn = v(xa2.tail) - v(xa2.fn)
meas tran ppmin min pairp from=$&tr to=$&tnorm
meas tran pnmin min pairn from=$&tr to=$&tnorm
let pair_vsd_min_v = ppmin
if pnmin < ppmin
  let pair_vsd_min_v = pnmin
end
meas tran cmp find v(out2p) at=$&tend
meas tran cmn find v(out2n) at=$&tend
let out_cm = (cmp + cmn)/2
echo "settle_ns = $&settle_ns"
echo "p1_ns = $&p1_ns"
echo "step_v = $&step_v"
echo "static_err_pct = $&static_err_pct"
echo "resid_p1_pct = $&resid_p1_pct"
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "tau_ns = $&tau_ns"
echo "slew_onset_v = $&slew_onset_v"
echo "slew_onset_steer_v = $&slew_onset_steer_v"
echo "pair_tail_ua = $&pair_tail_ua"
echo "pair_steer_ua = $&pair_steer_ua"
echo "pair_steer_frac = $&pair_steer_frac"
echo "pair_vid_mv = $&pair_vid_mv"
echo "pair_gm_us = $&pair_gm_us"
echo "pair_steer_lin_ua = $&pair_steer_lin_ua"
echo "branch_min_ua = $&branch_min_ua"
echo "fold_vds_min_v = $&fold_vds_min_v"
echo "fold_max_v = $&fold_max_v"
echo "cascode_vds_min_v = $&cascode_vds_min_v"
echo "pair_vsd_min_v = $&pair_vsd_min_v"
echo "out_cm = $&out_cm"
echo "note: held v1 $&v1beg V, v2 $&v2beg V; settled $&v2fin V, infinite gain $&v2ideal V"
set wr_singlescale
wrdata settle.txt v(p1) v1 v2 v(xa2.fp) v(xa2.fn) ibp ibn v(out2p) v(out2n) idp idn
.endc
.end
