.subckt kn_clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss ibias
XI0n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clk input
XI0p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local bias
XQ1a nbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246  $ four copies of kn_bias's XMR, 80 uA
XQ1b nbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
XQ1c nbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
XQ1d nbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.333 l=1 nf=2 ad=1.5466 as=1.5466 pd=11.246 ps=11.246
XQ2a nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pfet diode nbp, 2.5 uA/um
XQ2b nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2c nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2d nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3a nbn nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA into nbn
XQ3b nbn nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4a nbn nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet diode nbn, 5 uA/um
XQ4b nbn nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ5 vdd nbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ nbp decoupling, 0.2 pF
XQ6 vss nbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ nbn decoupling, 0.2 pF
* phase 1
XNOR1na x1 ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR; 4/0.15 series pfets for a fast start
XNOR1nb x1 p2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOR1pa NOR1_m ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOR1pb x1 p2d NOR1_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1p y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gap stage reset
XG1n y1 x1 g1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
XG1s g1m nbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA ramp
XG1c vss y1 vss vss sky130_fd_pr__nfet_01v8 w=2.07 l=1 ad=0.6003 as=0.6003 pd=4.72 ps=4.72  $ gap timing capacitance, centres the window
XK1n k1 y1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ramp sensor
XK1p k1 nbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 60 uA load
XH1n h1 k1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buffer; 2/0.15 for matching
XH1p h1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1n a1 h1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ buffer, fan-out 2
XR1p a1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1ps d1p nbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=1 ad=7.656 as=7.656 pd=53.38 ps=53.38  $ 66 uA: lag of p_kd falling
XD1pw z1 a1 d1p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch
XD1nw z1 a1 d1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
XD1ns d1n nbn vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38  $ 50 uA: lag of p_kd rising
XD1cn vss z1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ lag capacitance
XD1cp vdd z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ lag capacitance
XE1n ad1 z1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restoring inverter
XE1p ad1 z1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt: on near mid-rail at ss -40 C
XTp1n p1_t vdd a1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on TG, one inverter's delay
XTp1p p1_t vss a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp1bn p1_v p1_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper x4
XBp1bp p1_v p1_t vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp1cn p1 p1_v vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ final driver of p1
XBp1cp p1 p1_v vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCp1an p1_w a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver
XCp1ap p1_w a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp1bn p1_x p1_w vss vss sky130_fd_pr__nfet_01v8 w=9.33 l=0.15 ad=2.7057 as=2.7057 pd=19.24 ps=19.24  $ taper
XCp1bp p1_x p1_w vdd vdd sky130_fd_pr__pfet_01v8 w=18.67 l=0.15 ad=5.4143 as=5.4143 pd=37.92 ps=37.92
XCp1cn p1b p1_x vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ final driver of p1b
XCp1cp p1b p1_x vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58
XTp1dn p1d_t vdd ad1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on TG, one inverter's delay
XTp1dp p1d_t vss ad1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp1dbn p1d_v p1d_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper x4
XBp1dbp p1d_v p1d_t vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp1dcn p1d p1d_v vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ final driver of p1d
XBp1dcp p1d p1d_v vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ wide: p1d rises with p1db's fall
XCp1dan p1d_w ad1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver
XCp1dap p1d_w ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp1dbn p1d_x p1d_w vss vss sky130_fd_pr__nfet_01v8 w=13.33 l=0.15 ad=3.8657 as=3.8657 pd=27.24 ps=27.24  $ taper
XCp1dbp p1d_x p1d_w vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.15 ad=7.7343 as=7.7343 pd=53.92 ps=53.92
XCp1dcn p1db p1d_x vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ final driver of p1db
XCp1dcp p1db p1d_x vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* phase 2
XNOR2na x2 ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR; 4/0.15 series pfets for a fast start
XNOR2nb x2 p1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOR2pa NOR2_m ckd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOR2pb x2 p1d NOR2_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2p y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gap stage reset
XG2n y2 x2 g2m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
XG2s g2m nbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 40 uA ramp
XG2c vss y2 vss vss sky130_fd_pr__nfet_01v8 w=2.07 l=1 ad=0.6003 as=0.6003 pd=4.72 ps=4.72  $ gap timing capacitance, centres the window
XK2n k2 y2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ramp sensor
XK2p k2 nbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 60 uA load
XH2n h2 k2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buffer; 2/0.15 for matching
XH2p h2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2n a2 h2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ buffer, fan-out 2
XR2p a2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2ps d2p nbp vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=1 ad=7.656 as=7.656 pd=53.38 ps=53.38  $ 66 uA: lag of p_kd falling
XD2pw z2 a2 d2p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch
XD2nw z2 a2 d2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
XD2ns d2n nbn vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=1 ad=2.871 as=2.871 pd=20.38 ps=20.38  $ 50 uA: lag of p_kd rising
XD2cn vss z2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ lag capacitance
XD2cp vdd z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ lag capacitance
XE2n ad2 z2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restoring inverter
XE2p ad2 z2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt: on near mid-rail at ss -40 C
XTp2n p2_t vdd a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on TG, one inverter's delay
XTp2p p2_t vss a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp2bn p2_v p2_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper x4
XBp2bp p2_v p2_t vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp2cn p2 p2_v vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ final driver of p2
XBp2cp p2 p2_v vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCp2an p2_w a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver
XCp2ap p2_w a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp2bn p2_x p2_w vss vss sky130_fd_pr__nfet_01v8 w=9.33 l=0.15 ad=2.7057 as=2.7057 pd=19.24 ps=19.24  $ taper
XCp2bp p2_x p2_w vdd vdd sky130_fd_pr__pfet_01v8 w=18.67 l=0.15 ad=5.4143 as=5.4143 pd=37.92 ps=37.92
XCp2cn p2b p2_x vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ final driver of p2b
XCp2cp p2b p2_x vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58
XTp2dn p2d_t vdd ad2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on TG, one inverter's delay
XTp2dp p2d_t vss ad2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBp2dbn p2d_v p2d_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper x4
XBp2dbp p2d_v p2d_t vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBp2dcn p2d p2d_v vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ final driver of p2d
XBp2dcp p2d p2d_v vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ wide: p2d rises with p2db's fall
XCp2dan p2d_w ad2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver
XCp2dap p2d_w ad2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp2dbn p2d_x p2d_w vss vss sky130_fd_pr__nfet_01v8 w=13.33 l=0.15 ad=3.8657 as=3.8657 pd=27.24 ps=27.24  $ taper
XCp2dbp p2d_x p2d_w vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.15 ad=7.7343 as=7.7343 pd=53.92 ps=53.92
XCp2dcn p2db p2d_x vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ final driver of p2db
XCp2dcp p2db p2d_x vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XNORSna st0 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNORSnb st0 ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNORSpa NORS_m a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNORSpb st0 ckd NORS_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1n S1 st0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two loaded stages: strobe rises ~0.1 ns after p1 falls
XS1p S1 st0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1cn vss S1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load: gate capacitance
XS1cp vdd S1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2n st2 S1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2p st2 S1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2cn vss st2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load: gate capacitance
XS2cp vdd st2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3n st3 st2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3p st3 st2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4n strobe st3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives one comparator clock (~20 fF)
XS4p strobe st3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kn_clkgen
