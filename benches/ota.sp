kilonotch ota: gain and phase margin of A1 and A2 in their switched-capacitor loadings
.include ../circuit/kn_core.spice
Vdd vdd 0 {vdd}
.param ibias=20u
Iib vdd ibias {ibias}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.6
* inputs and DAC plates at vcm; the DAC plate through 1 kOhm, its switch's Ron
Vinp vinp 0 0.9
Vinn vinn 0 0.9
Rdp vcm dacp 1k
Rdn vcm dacn 1k
* static phases: vsel = 1 for the p1 loading, 0 for p2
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
* A1 and A2, inputs through the Tian probes (inp = sum_n, inn = sum_p)
XA1 a1ip a1in out1p out1n cmc1 vbp vbpc vbnc vbn vdd 0 kn_ota
XA2 a2ip a2in out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
Vz1p a1ip sum1n dc 0 ac 0
Vz1n a1in sum1p dc 0 ac 0
Iz1p 0 sum1n dc 0 ac 0
Iz1n 0 sum1p dc 0 ac 0
Vz2p a2ip sum2n dc 0 ac 0
Vz2n a2in sum2p dc 0 ac 0
Iz2p 0 sum2n dc 0 ac 0
Iz2n 0 sum2p dc 0 ac 0
* continuous equivalent of kn_cmfb, each OTA
Bcm1 cmc1 0 v = v(vbcm) + (v(out1p)+v(out1n))/2 - v(vcm)
Bcm2 cmc2 0 v = v(vbcm) + (v(out2p)+v(out2n))/2 - v(vcm)
* kn_cmfb's sense and refresh capacitors
Cs1p out1p cmc1 50f
Cs1n out1n cmc1 50f
Cs2p out2p cmc2 50f
Cs2n out2n cmc2 50f
Ccr1p out1p cmc1 100f
Ccr1n out1n cmc1 100f
Ccr2p out2p cmc2 100f
Ccr2n out2n cmc2 100f
* comparator input on out2 (estimate, a StrongARM input pair's gates)
Ccmpp out2p 0 10f
Ccmpn out2n 0 10f
* summing nodes: 1 GOhm to a level that tracks the output (see above)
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
let worst1 = 1000
let worst2 = 1000
let mmin = 1000
set mdev = none
let gmax = 0
set gdev = none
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
* gain: voltage injection, at the operating point and at +-0.5 V differential output
  alter @vz1p[acmag] = 1
  alter @vz1n[acmag] = 1
  alter @vz1n[acphase] = 180
  alter @vz2p[acmag] = 1
  alter @vz2n[acmag] = 1
  alter @vz2n[acphase] = 180
  alter @iz1p[acmag] = 0
  alter @iz1n[acmag] = 0
  alter @iz2p[acmag] = 0
  alter @iz2n[acmag] = 0
  let g1 = 1000
  let g2 = 1000
  foreach s 0.5 -0.5 0
    alter vsw dc = $s
    op
    let d1 = v(out1p)-v(out1n)
    let d2 = v(out2p)-v(out2n)
    echo "note: $ph, vsw $s V: out1p-out1n $&d1 V, out2p-out2n $&d2 V"
    ac lin 2 10 20
    let a1 = db((v(out1p)-v(out1n))/(v(a1ip)-v(a1in)))
    let a2 = db((v(out2p)-v(out2n))/(v(a2ip)-v(a2in)))
    let ga1 = mean(a1)
    let ga2 = mean(a2)
    echo "note: $ph, vsw $s V: A1 $&ga1 dB, A2 $&ga2 dB"
* each device's V_DS - V_DSAT at the swing's edges
    if abs($s) > 0.1
      foreach a xa1 xa2
        let vm = abs(@m.{$a}.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$a}.xmt.msky130_fd_pr__pfet_01v8[vdsat])
        echo "margin_v_xmt = $&vm"
        echo "note: $ph, vsw $s V: {$a}.xmt V_DS - V_DSAT $&vm V"
        if vm < mmin
          let mmin = vm
          set mdev = "{$a}.xmt ($ph, vsw $s V)"
        end
        foreach x p n
          let vm = abs(@m.{$a}.xmi{$x}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$a}.xmi{$x}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
          echo "margin_v_xmi{$x} = $&vm"
          echo "note: $ph, vsw $s V: {$a}.xmi{$x} V_DS - V_DSAT $&vm V"
          if vm < mmin
            let mmin = vm
            set mdev = "{$a}.xmi{$x} ($ph, vsw $s V)"
          end
        end
        foreach x p n
          let vm = abs(@m.{$a}.xms{$x}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$a}.xms{$x}.msky130_fd_pr__nfet_01v8[vdsat])
          echo "margin_v_xms{$x} = $&vm"
          echo "note: $ph, vsw $s V: {$a}.xms{$x} V_DS - V_DSAT $&vm V"
          if vm < mmin
            let mmin = vm
            set mdev = "{$a}.xms{$x} ($ph, vsw $s V)"
          end
        end
        foreach x p n
          let vm = abs(@m.{$a}.xmc{$x}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$a}.xmc{$x}.msky130_fd_pr__nfet_01v8[vdsat])
          echo "margin_v_xmc{$x} = $&vm"
          echo "note: $ph, vsw $s V: {$a}.xmc{$x} V_DS - V_DSAT $&vm V"
          if vm < mmin
            let mmin = vm
            set mdev = "{$a}.xmc{$x} ($ph, vsw $s V)"
          end
        end
        foreach x p n
          let vm = abs(@m.{$a}.xmq{$x}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$a}.xmq{$x}.msky130_fd_pr__pfet_01v8[vdsat])
          echo "margin_v_xmq{$x} = $&vm"
          echo "note: $ph, vsw $s V: {$a}.xmq{$x} V_DS - V_DSAT $&vm V"
          if vm < mmin
            let mmin = vm
            set mdev = "{$a}.xmq{$x} ($ph, vsw $s V)"
          end
        end
        foreach x p n
          let vm = abs(@m.{$a}.xmu{$x}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$a}.xmu{$x}.msky130_fd_pr__pfet_01v8[vdsat])
          echo "margin_v_xmu{$x} = $&vm"
          echo "note: $ph, vsw $s V: {$a}.xmu{$x} V_DS - V_DSAT $&vm V"
          if vm < mmin
            let mmin = vm
            set mdev = "{$a}.xmu{$x} ($ph, vsw $s V)"
          end
        end
* each output's conductance, nmos stack and pmos stack, uS
        foreach x p n
          let gn = 1e6*@m.{$a}.xmc{$x}.msky130_fd_pr__nfet_01v8[gds]*(@m.{$a}.xms{$x}.msky130_fd_pr__nfet_01v8[gds]+@m.{$a}.xmi{$x}.msky130_fd_pr__pfet_01v8_lvt[gds])/(@m.{$a}.xmc{$x}.msky130_fd_pr__nfet_01v8[gm]+abs(@m.{$a}.xmc{$x}.msky130_fd_pr__nfet_01v8[gmbs]))
          let gp = 1e6*@m.{$a}.xmq{$x}.msky130_fd_pr__pfet_01v8[gds]*@m.{$a}.xmu{$x}.msky130_fd_pr__pfet_01v8[gds]/(@m.{$a}.xmq{$x}.msky130_fd_pr__pfet_01v8[gm]+abs(@m.{$a}.xmq{$x}.msky130_fd_pr__pfet_01v8[gmbs]))
          echo "note: $ph, vsw $s V: {$a} output of xmc{$x}: nmos stack $&gn uS, pmos stack $&gp uS"
          if gn > gmax
            let gmax = gn
            set gdev = "{$a}.xmc{$x}, nmos cascode over xms{$x} and xmi{$x} ($ph, vsw $s V)"
          end
          if gp > gmax
            let gmax = gp
            set gdev = "{$a}.xmq{$x}, pmos cascode over xmu{$x} ($ph, vsw $s V)"
          end
        end
      end
    end
    if ga1 < g1
      let g1 = ga1
    end
    if ga2 < g2
      let g2 = ga2
    end
  end
* vsw = 0 now: the operating point's figures
  op
  let cm1 = (v(out1p)+v(out1n))/2
  let cm2 = (v(out2p)+v(out2n))/2
  let t1 = v(vdd) - v(xa1.tail)
  let t2 = v(vdd) - v(xa2.tail)
  let icm1 = (v(sum1p)+v(sum1n))/2
  let icm2 = (v(sum2p)+v(sum2n))/2
  let ivdd = -1000*i(vdd)
  echo "out_cm = $&cm1"
  echo "out_cm = $&cm2"
  echo "out_cm_a1$ph = $&cm1"
  echo "out_cm_a2$ph = $&cm2"
  echo "tail_vsd = $&t1"
  echo "tail_vsd = $&t2"
  echo "tail_vsd_a1$ph = $&t1"
  echo "tail_vsd_a2$ph = $&t2"
  echo "supply_ma_$ph = $&ivdd"
  echo "in_cm_a1$ph = $&icm1"
  echo "in_cm_a2$ph = $&icm2"
* Tian probe, run 1: voltage injection
  ac dec 20 1k 10g
  let tv1 = -(v(sum1n)-v(sum1p))/(v(a1ip)-v(a1in))
  let tv2 = -(v(sum2n)-v(sum2p))/(v(a2ip)-v(a2in))
  set vrun = $curplot
* run 2: current injection
  alter @vz1p[acmag] = 0
  alter @vz1n[acmag] = 0
  alter @vz2p[acmag] = 0
  alter @vz2n[acmag] = 0
  alter @iz1p[acmag] = 1
  alter @iz1n[acmag] = 1
  alter @iz1n[acphase] = 180
  alter @iz2p[acmag] = 1
  alter @iz2n[acmag] = 1
  alter @iz2n[acphase] = 180
  ac dec 20 1k 10g
  let ix1 = -(i(vz1p)-i(vz1n))
  let ix2 = -(i(vz2p)-i(vz2n))
  let ti1 = (2-ix1)/ix1
  let ti2 = (2-ix2)/ix2
  let t1 = ({$vrun}.tv1*ti1-1)/({$vrun}.tv1+ti1+2)
  let t2 = ({$vrun}.tv2*ti2-1)/({$vrun}.tv2+ti2+2)
  let m1 = db(t1)
  let m2 = db(t2)
  let ph1 = 180/pi*cph(t1)
  let ph2 = 180/pi*cph(t2)
* loop gain for the datasheet
  wrdata loop_{$ph}.txt m1 ph1 m2 ph2
  meas ac fc1 when m1=0 fall=1
  meas ac fc2 when m2=0 fall=1
  meas ac pa1 find ph1 at=fc1
  meas ac pa2 find ph2 at=fc2
  let pm1 = 180 + pa1
  let pm2 = 180 + pa2
  let fu1 = fc1/1e6
  let fu2 = fc2/1e6
  let lg1 = m1[0]
  let lg2 = m2[0]
  echo "gain_db = $&g1"
  echo "gain_db = $&g2"
  echo "gain_db_a1$ph = $&g1"
  echo "gain_db_a2$ph = $&g2"
  echo "pm_deg = $&pm1"
  echo "pm_deg = $&pm2"
  echo "pm_deg_a1$ph = $&pm1"
  echo "pm_deg_a2$ph = $&pm2"
  echo "fc_mhz_a1$ph = $&fu1"
  echo "fc_mhz_a2$ph = $&fu2"
  echo "loop_db_a1$ph = $&lg1"
  echo "loop_db_a2$ph = $&lg2"
  alter @iz1p[acmag] = 0
  alter @iz1n[acmag] = 0
  alter @iz2p[acmag] = 0
  alter @iz2n[acmag] = 0
end
echo "margin_min_v = $&mmin"
echo "note: smallest V_DS - V_DSAT at +-0.5 V output: $mdev"
echo "g_stack_max_us = $&gmax"
echo "note: largest output stack conductance at +-0.5 V output: $gdev"
.endc
.end
