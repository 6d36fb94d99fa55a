kilonotch powerup: kn_bias and both OTAs from a supply ramped from zero, in reset, then released
.include ../circuit/kn_core.spice
.include ../circuit/kn_rstlatch.spice
.param T=50n ibias=20u tr=1u nrel=48
* supply and references from zero in tr
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Vcm vcm 0 PWL(0 0 {tr} 0.9)
Vcmi vcmi 0 PWL(0 0 {tr} 0.6)
* ibias from the ramp's middle to its end
Iib vdd ibias PWL(0 0 {tr/2} 0 {tr} {ibias})
* inputs and DAC plates at vcm through 1 kOhm
Rip vcm vinp 1k
Rin vcm vinn 1k
Rdp vcm dacp 1k
Rdn vcm dacn 1k
* 20 MHz clock at the supply's level
Vck ck 0 PULSE(0 1 0 0.1n 0.1n {T/2-0.1n} {T})
Bclk clk 0 v = v(vdd)*v(ck)
* rst_int high from the start, released at p2 of cycle nrel
Vrs rs 0 PWL(0 1 {(nrel+0.5)*T} 1 {(nrel+0.5)*T+0.1n} 0)
Brst rst_int 0 v = v(vdd)*v(rs)
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 ibias kn_clkgen
Xrst rst_int p2 p2b rst rstb vdd 0 kn_rstlatch
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
Xstart rst rstb vbp vbpc vbnc vbn vdd 0 kn_startup
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
XA1 sum1n sum1p out1p out1n cmc1 vbp vbpc vbnc vbn vdd 0 kn_ota
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd 0 kn_cmfb
XA2 sum2n sum2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd 0 kn_cmfb
* comparator input on out2 (estimate)
Ccmpp out2p 0 10f
Ccmpn out2n 0 10f
* KLU, 1 ns step ceiling
.options klu
.control
set num_threads=1
save v(vdd) v(out1p) v(out1n) v(out2p) v(out2n) v(vbn) v(rst_int)
+ @m.xa1.xmsp.msky130_fd_pr__nfet_01v8[id] @m.xa1.xmsn.msky130_fd_pr__nfet_01v8[id]
+ @m.xa2.xmsp.msky130_fd_pr__nfet_01v8[id] @m.xa2.xmsn.msky130_fd_pr__nfet_01v8[id]
+ @m.xstart.xb12.msky130_fd_pr__pfet_01v8[id]
tran 1n 4u uic
let is1 = @m.xa1.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xa1.xmsn.msky130_fd_pr__nfet_01v8[id]
let is2 = @m.xa2.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xa2.xmsn.msky130_fd_pr__nfet_01v8[id]
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
let ist = @m.xstart.xb12.msky130_fd_pr__pfet_01v8[id]
wrdata powerup.txt v(vdd) v(rst_int) v(vbn) is1 is2 cm1 cm2 ist
.endc
.end
