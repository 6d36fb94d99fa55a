kilonotch ota_swing: A1 and A2 DC gain against output level, clip level and summing-node parasitic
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
* summing nodes: 1 GOhm DC paths, output level vsw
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
* p1 loading: refresh units off the outputs
alter ccr1p 1e-21
alter ccr1n 1e-21
alter ccr2p 1e-21
alter ccr2n 1e-21
* gain: voltage injection
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
alter @vz1n[acphase] = 180
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
alter @vz2n[acphase] = 180
set k = 0
foreach lv 0 0.2 0.4 0.6 0.8
  set g1 = 1000
  set g2 = 1000
  foreach sg 1 -1
    let s = $sg*$lv
    alter vsw dc = $&s
    op
    let d1 = v(out1p)-v(out1n)
    let d2 = v(out2p)-v(out2n)
    echo "note: vsw $&s V: out1 $&d1 V, out2 $&d2 V"
    ac lin 2 10 20
    let a1 = mean(db((v(out1p)-v(out1n))/(v(a1ip)-v(a1in))))
    let a2 = mean(db((v(out2p)-v(out2n))/(v(a2ip)-v(a2in))))
    echo "note: vsw $&s V: A1 $&a1 dB, A2 $&a2 dB"
    if a1 < $g1
      set g1 = "$&a1"
    end
    if a2 < $g2
      set g2 = "$&a2"
    end
  end
  echo "ga1_$k = $g1"
  echo "ga2_$k = $g2"
  let kk = $k + 1
  set k = "$&kk"
end
* gain beyond the table, for reference
foreach lv 1.0 1.2 1.4 1.6
  alter vsw dc = $lv
  op
  let d1 = v(out1p)-v(out1n)
  let d2 = v(out2p)-v(out2n)
  ac lin 2 10 20
  let a1 = mean(db((v(out1p)-v(out1n))/(v(a1ip)-v(a1in))))
  let a2 = mean(db((v(out2p)-v(out2n))/(v(a2ip)-v(a2in))))
  echo "note: vsw $lv V: A1 $&a1 dB, A2 $&a2 dB"
end
* clip: the most the outputs reach, overdriven
set c1 = 10
set c2 = 10
foreach s 2 -2
  alter vsw dc = $s
  op
  let d1 = abs(v(out1p)-v(out1n))
  let d2 = abs(v(out2p)-v(out2n))
  echo "note: vsw $s V: |out1| $&d1 V, |out2| $&d2 V"
  if d1 < $c1
    set c1 = "$&d1"
  end
  if d2 < $c2
    set c2 = "$&d2"
  end
end
echo "vclip1 = $c1"
echo "vclip2 = $c2"
set cl = $c1
if $c2 < $c1
  set cl = $c2
end
echo "vclip = $cl"
* feedback factors at vsw = 0: beta = T/A, 0.1 to 10 MHz
alter vsw dc = 0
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
  alter @vz1p[acmag] = 1
  alter @vz1n[acmag] = 1
  alter @vz2p[acmag] = 1
  alter @vz2n[acmag] = 1
  alter @iz1p[acmag] = 0
  alter @iz1n[acmag] = 0
  alter @iz2p[acmag] = 0
  alter @iz2n[acmag] = 0
  op
  ac dec 1 100k 10meg
  let av1 = (v(out1p)-v(out1n))/(v(a1ip)-v(a1in))
  let av2 = (v(out2p)-v(out2n))/(v(a2ip)-v(a2in))
  let tv1 = -(v(sum1n)-v(sum1p))/(v(a1ip)-v(a1in))
  let tv2 = -(v(sum2n)-v(sum2p))/(v(a2ip)-v(a2in))
  set vrun = $curplot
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
  ac dec 1 100k 10meg
  let ix1 = -(i(vz1p)-i(vz1n))
  let ix2 = -(i(vz2p)-i(vz2n))
  let ti1 = (2-ix1)/ix1
  let ti2 = (2-ix2)/ix2
  let t1 = ({$vrun}.tv1*ti1-1)/({$vrun}.tv1+ti1+2)
  let t2 = ({$vrun}.tv2*ti2-1)/({$vrun}.tv2+ti2+2)
  let b1 = real(t1/{$vrun}.av1)
  let b2 = real(t2/{$vrun}.av2)
  let b1lo = b1[0]
  let b1hi = b1[2]
  let b2lo = b2[0]
  let b2hi = b2[2]
  echo "note: $ph loading, beta at 0.1 and 10 MHz: A1 $&b1lo $&b1hi, A2 $&b2lo $&b2hi"
  let bb1 = b1[1]
  let bb2 = b2[1]
  echo "beta1_$ph = $&bb1"
  echo "beta2_$ph = $&bb2"
  if $sv = 1
    let q1 = 1/bb1 - 1 - 1.5
    let q2 = 1/bb2 - 1 - 4
    echo "cp1_p1 = $&q1"
    echo "cp2_p1 = $&q2"
  else
    let q1 = 1/bb1 - 1
    let q2 = 1/bb2 - 1
    echo "cp1 = $&q1"
    echo "cp2 = $&q2"
  end
  alter @iz1p[acmag] = 0
  alter @iz1n[acmag] = 0
  alter @iz2p[acmag] = 0
  alter @iz2n[acmag] = 0
end
.endc
.end
