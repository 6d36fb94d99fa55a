kilonotch cmloop: common-mode loop gain and phase margin of A1 and A2 through kn_cmfb
.include ../circuit/kn_core.spice
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
Vcm vcm 0 0.9
Vcmi vcmi 0 0.6
* inputs and DAC plates at vcm; the DAC plate through 1 kOhm, its switch's Ron
Vinp vinp 0 0.9
Vinn vinn 0 0.9
Rdp vcm dacp 1k
Rdn vcm dacn 1k
* static phases: vsel = 1 for p1, 0 for p2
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
* the differential loops closed as in operation
XA1 sum1n sum1p out1p out1n cmg1 vbp vbpc vbnc vbn vdd 0 kn_ota
XA2 sum2n sum2p out2p out2n cmg2 vbp vbpc vbnc vbn vdd 0 kn_ota
* kn_cmfb itself, its switches held by the static phases
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd 0 kn_cmfb
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd 0 kn_cmfb
* Tian probes at cmc: + at the OTA's gates, - at kn_cmfb's node, current into kn_cmfb's node
Vy1 cmg1 cmc1 dc 0 ac 0
Iy1 0 cmc1 dc 0 ac 0
Vy2 cmg2 cmc2 dc 0 ac 0
Iy2 0 cmc2 dc 0 ac 0
* cmc's DC level: kn_cmfb's continuous equivalent through 1 GOhm
Rc1 cmc1 c1 1e9
Bc1 c1 0 v = v(vbcm) + (v(out1p)+v(out1n))/2 - v(vcm)
Rc2 cmc2 c2 1e9
Bc2 c2 0 v = v(vbcm) + (v(out2p)+v(out2n))/2 - v(vcm)
* comparator input on out2 (estimate, a StrongARM input pair's gates)
Ccmpp out2p 0 10f
Ccmpn out2n 0 10f
* summing nodes: 1 GOhm to a level that tracks the output, as in the ota bench;
* vsw sets both OTAs' differential output
Vsw sw 0 0
Rf1p sum1p f1p 1e9
Bf1p f1p 0 v = v(vcmi) + v(out1p) - v(vcm) - v(sw)/2
Rf1n sum1n f1n 1e9
Bf1n f1n 0 v = v(vcmi) + v(out1n) - v(vcm) + v(sw)/2
Rf2p sum2p f2p 1e9
Bf2p f2p 0 v = v(vcmi) + v(out2p) - v(vcm) - v(sw)/2
Rf2n sum2n f2n 1e9
Bf2n f2n 0 v = v(vcmi) + v(out2n) - v(vcm) + v(sw)/2
.control
set num_threads=1
foreach sv 1 0
  alter vsel dc = $sv
  if $sv = 1
    set ph = p1
  else
    set ph = p2
  end
* at rest, then +-0.5 V differential output
  foreach sw 0 0.5 -0.5
    alter vsw dc = $sw
    if $sw = 0
      set case = $ph
    else
      if $sw > 0
        set case = {$ph}_plus
      else
        set case = {$ph}_minus
      end
    end
    op
    let cm1 = (v(out1p)+v(out1n))/2
    let cm2 = (v(out2p)+v(out2n))/2
    let d1 = v(out1p)-v(out1n)
    let d2 = v(out2p)-v(out2n)
    let g1 = v(cmg1)
    let g2 = v(cmg2)
    let vb = v(vbcm)
    echo "note: $case: out_cm A1 $&cm1 V, A2 $&cm2 V; out diff A1 $&d1 V, A2 $&d2 V; cmc A1 $&g1 V, A2 $&g2 V; vbcm $&vb V"
    foreach k 1 2
* Tian probe, run 1: voltage injection
      alter @vy{$k}[acmag] = 1
      ac dec 20 1 10g
      let tv = -v(cmc{$k})/v(cmg{$k})
      set vrun = $curplot
      alter @vy{$k}[acmag] = 0
* run 2: current injection
      alter @iy{$k}[acmag] = 1
      ac dec 20 1 10g
      alter @iy{$k}[acmag] = 0
      let ix = -i(vy{$k})
      let ti = (1-ix)/ix
      let t = ({$vrun}.tv*ti-1)/({$vrun}.tv+ti+2)
      let m = db(t)
      let p = 180/pi*cph(t)
      wrdata cmloop_a{$k}{$case}.txt m p
      meas ac fc when m=0 fall=1
      meas ac pa find p at=fc
* 100 kHz: above the 1 GOhm paths' corners, below the OTA's common-mode pole
      meas ac lc find m at=1e5
      meas ac lp find p at=1e5
      let pm = 180 + pa
      let fu = fc/1e6
      let ld = m[0]
      echo "cm_pm_deg = $&pm"
      echo "cm_pm_deg_a{$k}{$case} = $&pm"
      echo "cm_fc_mhz = $&fu"
      echo "cm_fc_mhz_a{$k}{$case} = $&fu"
      echo "cm_loop_db = $&lc"
      echo "cm_loop_db_a{$k}{$case} = $&lc"
      echo "cm_dc_loop_db_a{$k}{$case} = $&ld"
* the loop's sign: T's phase near 0 deg below its poles for negative feedback
      let lpd = lp
      echo "cm_lf_phase_deg = $&lpd"
      echo "cm_lf_phase_deg_a{$k}{$case} = $&lpd"
      let p0 = p[0]
      echo "note: phase at 1 Hz $&p0 deg"
    end
  end
end
.endc
.end
