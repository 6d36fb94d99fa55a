kilonotch ota_noise: OTA noise frozen on each integrator at the end of p1 and of p2 (ESTIMATE)
.include ../circuit/kn_core.spice
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
Vcm vcm 0 0.9
Vcmi vcmi 0 0.6
Vinp vinp 0 0.9
Vinn vinn 0 0.9
* DAC plates: 1 kOhm to vcm
Rdp vcm dacp 1k
Rdn vcm dacn 1k
* static phases: sel 1 = p1 loading
Vsel sel 0 1
Bp1 p1 0 v = v(vdd)*v(sel)
Bp1b p1b 0 v = v(vdd)*(1-v(sel))
Bp1d p1d 0 v = v(vdd)*v(sel)
Bp1db p1db 0 v = v(vdd)*(1-v(sel))
Bp2 p2 0 v = v(vdd)*(1-v(sel))
Bp2b p2b 0 v = v(vdd)*v(sel)
Bp2d p2d 0 v = v(vdd)*(1-v(sel))
Bp2db p2db 0 v = v(vdd)*v(sel)
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 kn_core
XA1 a1ip a1in out1p out1n cmc1 vbp vbpc vbnc vbn vdd 0 kn_ota
XA2 a2ip a2in out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
* Tian probes
Vz1p a1ip sum1n dc 0 ac 0
Vz1n a1in sum1p dc 0 ac 0
Iz1p 0 sum1n dc 0 ac 0
Iz1n 0 sum1p dc 0 ac 0
Vz2p a2ip sum2n dc 0 ac 0
Vz2n a2in sum2p dc 0 ac 0
Iz2p 0 sum2n dc 0 ac 0
Iz2n 0 sum2p dc 0 ac 0
* continuous CMFB equivalent
Bcm1 cmc1 0 v = v(vbcm) + (v(out1p)+v(out1n))/2 - v(vcm)
Bcm2 cmc2 0 v = v(vbcm) + (v(out2p)+v(out2n))/2 - v(vcm)
* CMFB sense and refresh units
Cs1p out1p cmc1 50f
Cs1n out1n cmc1 50f
Cs2p out2p cmc2 50f
Cs2n out2n cmc2 50f
Ccr1p out1p cmc1 100f
Ccr1n out1n cmc1 100f
Ccr2p out2p cmc2 100f
Ccr2n out2n cmc2 100f
* comparator input (estimate)
Ccmpp out2p 0 10f
Ccmpn out2n 0 10f
* summing nodes: 1 GOhm DC paths, noiseless (not in the circuit)
Vsw sw 0 0
Rf1p sum1p f1p 1e9 noisy=0
Bf1p f1p 0 v = v(vcmi) + v(out1p) - v(vcm) - v(sw)/2
Rf1n sum1n f1n 1e9 noisy=0
Bf1n f1n 0 v = v(vcmi) + v(out1n) - v(vcm) + v(sw)/2
Rf2p sum2p f2p 1e9 noisy=0
Bf2p f2p 0 v = v(vcmi) + v(out2p) - v(vcm) - v(sw)/2
Rf2n sum2n f2n 1e9 noisy=0
Bf2n f2n 0 v = v(vcmi) + v(out2n) - v(vcm) + v(sw)/2
* noise output: charge on each top-plate node / Ci, differential
* top-plate wiring to vss / Ci: kilonotch/budget.py's CT1 30 fF, CT2 50 fF of 576 fF
.param ct1=0.052 ct2=0.087
Bq1 dv1 0 v = 0.25*(v(xcore.top1p)-v(xcore.a0p)) + 0.25*(v(xcore.top1p)-v(dacp)) + (v(xcore.top1p)-v(xcore.rp)) + ct1*v(xcore.top1p)
+ - 0.25*(v(xcore.top1n)-v(xcore.a0n)) - 0.25*(v(xcore.top1n)-v(dacn)) - (v(xcore.top1n)-v(xcore.rn)) - ct1*v(xcore.top1n)
Bq2 dv2 0 v = 2*(v(xcore.top2p)-v(xcore.xp)) + 2*(v(xcore.top2p)-v(xcore.dp)) + ct2*v(xcore.top2p)
+ - 2*(v(xcore.top2n)-v(xcore.xn)) - 2*(v(xcore.top2n)-v(xcore.dn)) - ct2*v(xcore.top2n)
* .noise's input source (not used)
Vnz nz 0 dc 0 ac 1
Rnz nz 0 1k noisy=0
.control
set num_threads=1
set devs = ( xmt.msky130_fd_pr__pfet_01v8 xmip.msky130_fd_pr__pfet_01v8_lvt xmin.msky130_fd_pr__pfet_01v8_lvt xmsp.msky130_fd_pr__nfet_01v8 xmsn.msky130_fd_pr__nfet_01v8 xmcp.msky130_fd_pr__nfet_01v8 xmcn.msky130_fd_pr__nfet_01v8 xmqp.msky130_fd_pr__pfet_01v8 xmqn.msky130_fd_pr__pfet_01v8 xmup.msky130_fd_pr__pfet_01v8 xmun.msky130_fd_pr__pfet_01v8 )
foreach sv 1 0
  alter vsel dc = $sv
  if $sv = 1
    set ph = p1
    set ccr = 1e-21
  else
    set ph = p2
    set ccr = 100e-15
  end
  alter ccr1p $ccr
  alter ccr1n $ccr
  alter ccr2p $ccr
  alter ccr2n $ccr
  foreach nd dv1 dv2
* aliases of fs/4: 5 MHz and every 10 MHz on
    noise v($nd) vnz lin 500 5meg 4995meg 1
    setplot previous
    set sp = $curplot
    let s1 = 0*frequency
    let s2 = 0*frequency
    foreach d $devs
      let s1 = s1 + {$sp}.onoise.m.xa1.{$d}^2
      let s2 = s2 + {$sp}.onoise.m.xa2.{$d}^2
    end
    let w1 = 1e6*sqrt(10e6*mean(s1)*length(s1))
    let w2 = 1e6*sqrt(10e6*mean(s2)*length(s2))
    let wa = 1e6*sqrt(10e6*mean(onoise_spectrum^2)*length(onoise_spectrum))
    let h1 = 1e6*sqrt(10e6*250*mean(s1[0,249]))
    let h2 = 1e6*sqrt(10e6*250*mean(s2[0,249]))
    echo "sn_{$nd}_{$ph}_a1_uv = $&w1"
    echo "sn_{$nd}_{$ph}_a2_uv = $&w2"
    echo "note: $nd $ph: every source $&wa uV; aliases to 2.5 GHz only: A1 $&h1, A2 $&h2 uV"
* integrated, with the 1/f part
    noise v($nd) vnz dec 10 1k 10g 1
    let t1 = 0
    let t2 = 0
    let f1 = 0
    let f2 = 0
    foreach d $devs
      let t1 = t1 + onoise_total.m.xa1.{$d}^2
      let t2 = t2 + onoise_total.m.xa2.{$d}^2
      let f1 = f1 + onoise_total.m.xa1.{$d}.1overf^2
      let f2 = f2 + onoise_total.m.xa2.{$d}.1overf^2
    end
    let t1 = 1e6*sqrt(t1)
    let t2 = 1e6*sqrt(t2)
    let f1 = 1e6*sqrt(f1)
    let f2 = 1e6*sqrt(f2)
    let ta = 1e6*onoise_total
    echo "note: tot_{$nd}_{$ph} uV rms 1 kHz..10 GHz: A1 $&t1 (1/f $&f1), A2 $&t2 (1/f $&f2), every source $&ta"
  end
end
.endc
.end
