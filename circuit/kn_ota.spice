.subckt kn_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
* tail 520 uA, gm/ID 10; V_SD 0.31 V at ss_cold
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=237.64 l=0.5 nf=52 ad=68.92 as=68.92 pd=475.86 ps=475.86
* input pair, lvt for headroom; L 0.6 for gain (gm/gds 31)
XMIP fp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.6 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
XMIN fn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.6 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
* sinks 390 uA, L 2: gm/gds 193
XMSP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=39 ad=60.32 as=60.32 pd=416.58 ps=416.58
XMSN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=39 ad=60.32 as=60.32 pd=416.58 ps=416.58
* nmos cascodes 130 uA; folding pole far above crossover
XMCP outn vbnc fp vss sky130_fd_pr__nfet_01v8 w=62.4 l=1 nf=13 ad=18.1 as=18.1 pd=125.38 ps=125.38
XMCN outp vbnc fn vss sky130_fd_pr__nfet_01v8 w=62.4 l=1 nf=13 ad=18.1 as=18.1 pd=125.38 ps=125.38
* pmos cascodes 130 uA, gm/gds 120
XMQP outn vbpc qp vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
XMQN outp vbpc qn vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
* top sources on cmc; V_SD 0.25 V for swing
XMUP qp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
XMUN qn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
.ends kn_ota
