.subckt kn_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
* tail 600 uA, gm/ID 10; V_SD 0.33 V at ss_cold
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=274.2 l=0.5 nf=60 ad=79.52 as=79.52 pd=548.98 ps=548.98
* input pair, lvt for headroom; L 0.5: gm/ID 12.5, less Cgg
XMIP fp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.5 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
XMIN fn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.5 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
* sinks 400 uA, L 2, gm/ID 6.3: quiet
XMSP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMSN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=23.2 as=23.2 pd=160.58 ps=160.58
* nmos cascodes 100 uA; folding pole far above crossover
XMCP outn vbnc fp vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=10 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMCN outp vbnc fn vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=10 ad=13.92 as=13.92 pd=96.58 ps=96.58
* pmos cascodes 100 uA, gm/gds 110
XMQP outn vbpc qp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMQN outp vbpc qn vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
* top sources on cmc; V_SD 0.25 V for swing
XMUP qp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMUN qn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
.ends kn_ota
