kilonotch steer: kn_ota's pair fully steered, the cascode current left over kn_bias's sink-to-tail ratio
.param ibias=20u
Vdd vdd 0 {vdd}
Iib vdd ibias {ibias}
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
* inputs at vcmi -+ vd/2; vd = 0 balances the pair
Vcmi vcmi 0 0.6
Vd vd 0 0
Binp inp 0 v = v(vcmi) + v(vd)/2
Binn inn 0 v = v(vcmi) - v(vd)/2
XA inp inn outp outn vbcm vbp vbpc vbnc vbn vdd 0 kn_ota
* outputs held at vcm: each cascode's current read alone
Voutp outp 0 0.9
Voutn outn 0 0.9
.control
set num_threads=1
let casmin = 1000
* balanced: each sink less the whole tail
op
let it = @m.xa.xmt.msky130_fd_pr__pfet_01v8[id]
let isp = @m.xa.xmsp.msky130_fd_pr__nfet_01v8[id]
let isn = @m.xa.xmsn.msky130_fd_pr__nfet_01v8[id]
let dp = 1e6*(isp - abs(it))
let dn = 1e6*(isn - abs(it))
let sink_less_tail_ua = dp
if dn < dp
  let sink_less_tail_ua = dn
end
let ratio = (isp + isn)/2/abs(it)
echo "sink_less_tail_ua = $&sink_less_tail_ua"
echo "sink_tail_ratio = $&ratio"
echo "note: balanced: tail $&it A, sinks $&isp A, $&isn A"
* fully steered, either way: 0.5 V across the pair
foreach v 0.5 -0.5
  alter vd dc = $v
  op
  let icp = 1e6*@m.xa.xmcp.msky130_fd_pr__nfet_01v8[id]
  let icn = 1e6*@m.xa.xmcn.msky130_fd_pr__nfet_01v8[id]
  let ipp = 1e6*abs(@m.xa.xmip.msky130_fd_pr__pfet_01v8_lvt[id])
  let ipn = 1e6*abs(@m.xa.xmin.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "note: vd $v V: pair $&ipp uA, $&ipn uA; nmos cascodes $&icp uA, $&icn uA"
  if icp < casmin
    let casmin = icp
  end
  if icn < casmin
    let casmin = icn
  end
end
echo "cascode_min_ua = $&casmin"
.endc
.end
