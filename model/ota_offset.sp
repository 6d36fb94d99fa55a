kilonotch ota_offset: A1's and A2's input offsets, unity differential feedback
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
Vcm vcm 0 0.9
Vcmi vcmi 0 0.6
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
* as wired in the core: inp on sum_n, inn on sum_p
XA1 s1n s1p out1p out1n cmc1 vbp vbpc vbnc vbn vdd 0 kn_ota
XA2 s2n s2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd 0 kn_ota
* unity feedback: sum_p - sum_n = out_p - out_n
Bs1p s1p 0 v = v(vcmi) + (v(out1p) - v(out1n))/2
Bs1n s1n 0 v = v(vcmi) - (v(out1p) - v(out1n))/2
Bs2p s2p 0 v = v(vcmi) + (v(out2p) - v(out2n))/2
Bs2n s2n 0 v = v(vcmi) - (v(out2p) - v(out2n))/2
* continuous CMFB equivalent
Bcm1 cmc1 0 v = v(vbcm) + (v(out1p) + v(out1n))/2 - v(vcm)
Bcm2 cmc2 0 v = v(vbcm) + (v(out2p) + v(out2n))/2 - v(vcm)
.control
set num_threads=1
op
let os1_mv = 1e3*(v(s1p) - v(s1n))
let os2_mv = 1e3*(v(s2p) - v(s2n))
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
echo "os1_mv = $&os1_mv"
echo "os2_mv = $&os2_mv"
echo "out_cm1 = $&cm1"
echo "out_cm2 = $&cm2"
.endc
.end
