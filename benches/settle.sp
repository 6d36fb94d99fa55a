kilonotch settle: A2 settling in its integrating phase, 0.5 V differential output step
.include ../circuit/kn_core.spice
.include ../circuit/kn_rstlatch.spice
.include sources.inc
.param T=50n
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
* references as in the whole-modulator decks (vrefp, vrefn unused)
Xref vrefp vrefn vcm vcmi kn_refs
Vinp vinp 0 0.9
Vinn vinn 0 0.9
Rdp vcm dacp 1k
Rdn vcm dacn 1k
Vclk clk 0 PULSE(0 {vdd} 0 0.1n 0.1n {T/2-0.1n} {T})
Vrst rst_int 0 PWL(0 {vdd} {2.6*T} {vdd} {2.6*T+0.2n} 0)
* ideal A1: summing nodes at vcmi, outputs at vcm, then -0.25 V differential
Vs1p sum1p 0 0.6
Vs1n sum1n 0 0.6
Vo1p out1p 0 PWL(0 0.9 {3*T+5n} 0.9 {3*T+6n} 0.775)
Vo1n out1n 0 PWL(0 0.9 {3*T+5n} 0.9 {3*T+6n} 1.025)
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 ibias kn_clkgen
Xrst rst_int p2 p2b rst rstb vdd 0 kn_rstlatch
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
XA2 sum2n sum2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd 0 kn_cmfb
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd 0 kn_cmfb
* DC paths, open over the run
Rcm2 cmc2 vbcm 1e9
Rcm1 cmc1 vbcm 1e9
* A2's outputs start at vcm
.ic v(out2p)=0.9 v(out2n)=0.9
Ccmpp out2p 0 10f
Ccmpn out2n 0 10f
.control
set num_threads=1
save v(clk) v(p1) v(out2p) v(out2n) v(sum2p) v(sum2n) v(cmc2) v(vdd)
tran 10p 232n
let vh = v(vdd)[0]/2
let v2 = v(out2p) - v(out2n)
meas tran tp1r when v(p1)=$&vh rise=1 td=198n
meas tran tp1f when v(p1)=$&vh fall=1 td=210n
let tend = tp1f - 0.2n
meas tran v2end find v2 at=$&tend
meas tran v2beg find v2 at=$&tp1r
let err = abs(v2 - v2end) - 0.0005
meas tran tlast when err=0 cross=last from=$&tp1r to=$&tend
let settle_ns = (tlast - tp1r)*1e9
let step_v = v2end - v2beg
let p1_ns = (tp1f - tp1r)*1e9
meas tran cm2 find v(out2p) at=$&tend
meas tran cm2n find v(out2n) at=$&tend
let out_cm = (cm2 + cm2n)/2
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "p1_ns = $&p1_ns"
echo "out_cm = $&out_cm"
.endc
.end
