
* input driver: the IF stage's output resistance a side
.subckt kn_indrv vinp vinn params: amp=0 fin=5.05e6
Vsp sp 0 SIN(0.9 {amp} {fin})
Vsn sn 0 SIN(0.9 {-amp} {fin})
Rsp sp vinp 1k  $ IF amplifier's output: ~1 mS follower or OTA
Rsn sn vinn 1k
.ends kn_indrv

* clock: ideal 20 MHz square, 1 ns edges, through a user's two-inverter buffer
.subckt kn_clkdrv clk params: per=50n edge=1n
Vsrc ck0 0 PULSE(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
Vbuf vb 0 {vdd}  $ own supply: outside the IP's power
XB1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stage
XB1p ck1 ck0 vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2n clk ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out 4
XB2p clk ck1 vb vb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw clk 0 100f  $ clock route, ~0.5 mm
.ends kn_clkdrv

* references: buffer's output resistance, user's decoupling at each pin
* DAC: ~35 fC a cycle from vrefp and from vrefn
.subckt kn_refs vrefp vrefn vcm vcmi params: rs=100 cdec=10p
Vrp sp 0 1.15
Rrp sp vrefp {rs}
Crp vrefp 0 {cdec}
Vrn sn 0 0.65
Rrn sn vrefn {rs}
Crn vrefn 0 {cdec}
Vcm sc 0 0.9
Rcm sc vcm {rs}
Ccm vcm 0 {cdec}
Vci si 0 0.6
Rci si vcmi {rs}
Cci vcmi 0 {cdec}
.ends kn_refs
