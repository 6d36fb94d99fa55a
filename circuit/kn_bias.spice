.subckt kn_bias ibias vbp vbpc vbnc vbn vbcm vdd vss
* reference diode, 20 uA
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
* vbpc: narrow pfet diode, 10 uA
XM5 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2.667 l=1 ad=0.7734 as=0.7734 pd=5.914 ps=5.914
XM6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* vbp: two tail fingers, wide-swing
XM1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
XM2 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.143 l=0.5 nf=2 ad=2.6515 as=2.6515 pd=18.866 ps=18.866
XM2C vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.176 as=4.176 pd=29.38 ps=29.38
* vbnc: long narrow nfet diode, 10 uA
XM3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.571 l=0.5 ad=1.3256 as=1.3256 pd=9.722 ps=9.722
XM4 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
* vbn: one sink finger, wide-swing
XM12 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.571 l=0.5 ad=1.3256 as=1.3256 pd=9.722 ps=9.722
XM12C vbn vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98
XM13C vbn vbnc n3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbcm: one OTA output branch at 1/10 (5 sink fingers less 2.2 tail fingers)
XM7 r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 vbcm vbnc r1 vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 nf=2 ad=4.176 as=4.176 pd=29.38 ps=29.38
XM9 r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.056 l=0.5 nf=2 ad=2.9162 as=2.9162 pd=20.692 ps=20.692
XM9C vbcm vbpc r3 vdd sky130_fd_pr__pfet_01v8 w=15.84 l=0.5 nf=2 ad=4.5936 as=4.5936 pd=32.26 ps=32.26
XM10 vbcm vbpc r2 vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 nf=2 ad=6.264 as=6.264 pd=43.78 ps=43.78
XM11 r2 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=14.256 l=0.5 nf=2 ad=4.1342 as=4.1342 pd=29.092 ps=29.092
.ends kn_bias
