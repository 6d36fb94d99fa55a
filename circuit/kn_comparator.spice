* kn_comparator: StrongARM latch + NOR SR latch.
* Evaluates while clk (the strobe) is high; precharges while clk is low. On evaluation the side
* whose input is higher discharges first: inp > inn pulls sn low and sets q = 1. The SR latch
* holds q, qb through precharge (both sn and sp high) and through the next p1.
* Figures (benches/comparator.sp): 1 mV about the trip point decides in 0.67 ns at tt, 0.95 ns at
* ss_cold (5 ns allowed); offset sigma 4.7 mV over 30 mismatch samples at tt (10 mV allowed);
* kickback into 1 pF: ~7 fC common mode a side, ~0.6 fC differential; ~6 uW at 20 MHz.
.subckt kn_comparator inp inn clk q qb vdd vss
* tail: on only while clk is high
XM1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 4/0.15: fast enough; decision time is dominated by regeneration
* input pair, one instance each so mismatch acts
XM2 dn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair 8/0.3: WL = 2.4 um2 gives offset sigma 4.7 mV (30 samples, tt); L 0.3 for matching
XM3 dp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled nfets: sources on the input pair's drains
XM4 sn sp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ latch nfets 2/0.3: L 0.3 so their mismatch, divided by the pair gain, stays small
XM5 sp sn dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets
XM6 sn sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ latch pfets 2/0.3
XM7 sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge to vdd while clk is low: outputs and the pair's drains (no memory of the last decision)
XM8 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge 1/0.15: 24 ns of reset is ample
XM9 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffers: equal, state-independent loads on sn and sp (the SR latch's gate loads depend on its
* state and gave a systematic offset of several mV when sn, sp drove it directly)
XIAn s sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15 both: trip ~0.8 V, below the common-mode dip of sn, sp before regeneration
XIAp s sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBn r sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBp r sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR SR latch: s high (sn fell) sets q, r high sets qb; both low (precharge) holds
XNAna q r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR 1/0.15 n, 4/0.15 series p
XNAnb q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNApa NA_m r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNApb q qb NA_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBna qb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBpa NB_m s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBpb qb q NB_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kn_comparator
