.subckt kn_cmfb outp outn vcm vbcm cmc p1 p1b p2 p2b vdd vss
* sense capacitors
XCSP cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* refresh capacitors
XCRP0 tp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRP1 tp bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN0 tn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN1 tn bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* p1: Cr to vcm and vbcm
XS1N bp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P bp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N tp p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P tp p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3N bn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P bn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4N tn p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4P tn p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p2: Cr across Cs
XS5N bp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P bp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6N tp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6P tp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7N bn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7P bn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8N tn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8P tn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kn_cmfb
