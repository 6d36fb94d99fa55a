.subckt kn_startup rst rstb vbp vbpc vbnc vbn vdd vss
* nine fingers of the vbn branch, own diode bx
XB12 b2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=41.139 l=0.5 nf=9 ad=11.930 as=11.930 pd=82.858 ps=82.858
XB12C b1 vbpc b2 vdd sky130_fd_pr__pfet_01v8 w=64.8 l=0.5 nf=9 ad=18.792 as=18.792 pd=130.18 ps=130.18
XB13C bx vbnc b3 vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=9 ad=20.88 as=20.88 pd=144.58 ps=144.58
XB13 b3 bx vss vss sky130_fd_pr__nfet_01v8 w=72 l=6 nf=9 ad=20.88 as=20.88 pd=144.58 ps=144.58
* feed in reset; lvt for ss -40 C
XBL b1 rst bx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* joins bx to vbn in reset; 0.5 kOhm
XBS bx rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* grounds bx out of reset
XBD bx rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kn_startup
