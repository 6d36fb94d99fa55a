kilonotch startup: kn_startup at the operating point, in reset and out of it
.param ibias=20u
Vdd vdd 0 {vdd}
Iib vdd ibias {ibias}
* rs = 1: reset (rst high), 0: out of reset
Vrs rs 0 1
Brst rst 0 v = v(vdd)*v(rs)
Brstb rstb 0 v = v(vdd)*(1-v(rs))
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
Xstart rst rstb vbp vbpc vbnc vbn vdd 0 kn_startup
* probe: one OTA sink finger at a folding node's level
Vfp fp 0 0.35
Xsk fp vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
op
let ion = -i(vfp)
let von = v(vbn)
let ibon = 1e6*@m.xstart.xb12.msky130_fd_pr__pfet_01v8[id]
set reset = $curplot
alter vrs dc = 0
op
let ioff = -i(vfp)
let voff = v(vbn)
let iboff = 1e6*@m.xstart.xb12.msky130_fd_pr__pfet_01v8[id]
let ibv = 1e9*@m.xstart.xbs.msky130_fd_pr__nfet_01v8_lvt[id]
let shift = 100*({$reset}.ion - ioff)/ioff
let von = {$reset}.von
let ibon = {$reset}.ibon
let sink = 1e6*ioff
echo "startup_shift_pct = $&shift"
echo "startup_on_ua = $&ibon"
echo "startup_off_ua = $&iboff"
echo "startup_vbn_na = $&ibv"
echo "sink_finger_ua = $&sink"
echo "vbn_reset_v = $&von"
echo "vbn_v = $&voff"
.endc
.end
