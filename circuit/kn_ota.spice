.subckt kn_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
* tail 445 uA, 42 fingers; V_SD 0.36 V at ss_cold
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=191.982 l=0.5 nf=42 ad=55.675 as=55.675 pd=384.544 ps=384.544
* input pair, lvt for headroom; L 0.5: gm/ID 14, less Cgg
XMIP fp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=0.5 nf=22 ad=127.6 as=127.6 pd=880.58 ps=880.58
XMIN fn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=0.5 nf=22 ad=127.6 as=127.6 pd=880.58 ps=880.58
* sinks 495 uA, 1.09 x tail or more
XMSP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=6 nf=50 ad=116 as=116 pd=800.58 ps=800.58
XMSN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=6 nf=50 ad=116 as=116 pd=800.58 ps=800.58
* nmos cascodes 275 uA; W 192 for the swing edge
XMCP outn vbnc fp vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=24 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMCN outp vbnc fn vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=24 ad=55.68 as=55.68 pd=384.58 ps=384.58
* pmos cascodes 275 uA; L 0.5, little output capacitance
XMQP outn vbpc qp vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=18 ad=62.64 as=62.64 pd=432.58 ps=432.58
XMQN outp vbpc qn vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=18 ad=62.64 as=62.64 pd=432.58 ps=432.58
* top sources on cmc; V_SD 0.25 V, gate area kept small for kn_cmfb
XMUP qp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=142.56 l=0.5 nf=18 ad=41.3424 as=41.3424 pd=285.7 ps=285.7
XMUN qn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=142.56 l=0.5 nf=18 ad=41.3424 as=41.3424 pd=285.7 ps=285.7
.ends kn_ota
