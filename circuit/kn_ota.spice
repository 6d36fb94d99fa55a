* kn_ota: fully differential folded-cascode OTA, kilonotch's A1 and A2.
* Ports: inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss     (outp - outn = A (inp - inn))
* Input pair pfet_01v8_lvt at vcmi = 0.60 V (design review, finding 2). The output common
* mode (0.90 V) is set through cmc, the gate of the top current sources, by kn_cmfb;
* kn_bias's vbcm is the level of cmc at which this OTA's currents balance.
* Currents (design): tail 520 uA (260 uA a side), sinks 390 uA, output branches 130 uA a
* side; 0.78 mA from vdd, 1.3 times the first cut's, for A2's settling into the 72 fF units.
* Sizes from build/tables (kilonotch/tables.py: 5 um fingers, |VDS| = 0.9 V, tt unless
* said). Each finger matches in width a finger of kn_bias's mirror devices, so every mirror
* ratio is a finger count (10 uA a finger for tail, sinks and top sources).
* Gain = Gm (Rn || Rp), Rn = (gm+gmb) ro of the nmos cascode x (ro pair || ro sink): the
* lengths of pair, sinks and cascodes below are set by Rn (about 1.4 MOhm for 69 dB).
.subckt kn_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
* tail, 520 uA: ID/W 2.2 uA/um, gm/ID 10, gm/gds 110 at L=0.5 (pfet_01v8); 52 fingers of
* 4.571 um. V_SD 0.31 V at ss_cold (row: >= 0.15 V)
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=237.64 l=0.5 nf=52 ad=68.92 as=68.92 pd=475.86 ps=475.86
* input pair, 260 uA each: ID/W 0.77 uA/um, gm/ID 11.5 (13.9 ss_cold, 10.6 ss_hot),
* gm/gds 31 at L=0.6 (pfet_01v8_lvt); L=0.6 rather than 0.35 (gm/gds 17) for the folding
* node's resistance. Cgg about 0.56 pF a device (op, tt), which enters beta with the core's caps
XMIP fp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.6 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
XMIN fn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=340 l=0.6 nf=17 ad=98.6 as=98.6 pd=680.58 ps=680.58
* sinks, 390 uA: ID/W 1.9 uA/um, gm/ID 11.6, gm/gds 193 at L=2 (nfet_01v8); 39 fingers of
* 5.333 um; V_DS 0.30 (ss_cold) .. 0.39 V (ss_hot)
XMSP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=39 ad=60.32 as=60.32 pd=416.58 ps=416.58
XMSN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=208 l=2 nf=39 ad=60.32 as=60.32 pd=416.58 ps=416.58
* nmos cascodes, 130 uA: ID/W 2.1 uA/um, gm/ID 13.8, gm/gds 174 at L=1 (nfet_01v8);
* Cgg/gm 192 ps keeps the folding-node pole well above the loops' crossovers (80..270 MHz)
XMCP outn vbnc fp vss sky130_fd_pr__nfet_01v8 w=62.4 l=1 nf=13 ad=18.1 as=18.1 pd=125.38 ps=125.38
XMCN outp vbnc fn vss sky130_fd_pr__nfet_01v8 w=62.4 l=1 nf=13 ad=18.1 as=18.1 pd=125.38 ps=125.38
* pmos cascodes, 130 uA: ID/W 1.4 uA/um, gm/ID 11.9, gm/gds 120 at L=0.5 (pfet_01v8)
XMQP outn vbpc qp vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
XMQN outp vbpc qn vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
* top sources on cmc, 130 uA: ID/W 1.4 uA/um, gm/ID 11.9 at L=0.5 (pfet_01v8); V_SD about
* 0.25 V, so an output can rise to 1.15 V at 1.71 V with its cascode still saturated
XMUP qp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
XMUN qn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=13 ad=27.14 as=27.14 pd=187.78 ps=187.78
.ends kn_ota
