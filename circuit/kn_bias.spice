.subckt kn_bias ibias vbp vbpc vbnc vbn vbcm vdd vss
* reference diode, 20 uA
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
* vbpc: narrow pfet diode, 10 uA
XM5 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2.667 l=1 ad=0.7734 as=0.7734 pd=5.914 ps=5.914
XM6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* vbp: four tail fingers at 40 uA, wide-swing; area for the sink-to-tail ratio
XM1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10.666 l=1 nf=4 ad=3.0931 as=3.0931 pd=21.912 ps=21.912
XM2 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18.286 l=0.5 nf=4 ad=5.3029 as=5.3029 pd=37.152 ps=37.152
XM2C vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=2 ad=8.352 as=8.352 pd=58.18 ps=58.18
* vbnc: long narrow nfet diode, 10 uA; W 0.9 splits the low output's headroom
XM3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.571 l=0.5 ad=1.3256 as=1.3256 pd=9.722 ps=9.722
XM4 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
* vbn: four sink fingers at 40 uA, wide-swing; area for the ratio
XM12 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18.286 l=0.5 nf=4 ad=5.3029 as=5.3029 pd=37.152 ps=37.152
XM12C vbn vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=4 ad=8.352 as=8.352 pd=58.18 ps=58.18
XM13C vbn vbnc n3 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM13 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=6 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* vbcm: one OTA output branch at 1/10 (5 sink fingers less 2.1 tail fingers)
XM7 r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 vbcm vbnc r1 vss sky130_fd_pr__nfet_01v8 w=19.2 l=1 nf=2 ad=5.568 as=5.568 pd=38.98 ps=38.98
XM9 r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.599 l=0.5 nf=2 ad=2.7837 as=2.7837 pd=19.778 ps=19.778
XM9C vbcm vbpc r3 vdd sky130_fd_pr__pfet_01v8 w=15.84 l=0.5 nf=2 ad=4.5936 as=4.5936 pd=32.26 ps=32.26
XM10 vbcm vbpc r2 vdd sky130_fd_pr__pfet_01v8 w=21.6 l=0.5 nf=2 ad=6.264 as=6.264 pd=43.78 ps=43.78
XM11 r2 vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=14.256 l=0.5 nf=2 ad=4.1342 as=4.1342 pd=29.092 ps=29.092
.ends kn_bias
