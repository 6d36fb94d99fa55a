kilonotch overload: recovery from a tone 3 dB above full scale, then a -6 dBFS tone
.include ../circuit/kn_modulator.spice
.include ctrl_cosim.inc
.include sources.inc
.param T=50n fin=5.05e6 aover=0.35355 anorm=0.125 nsw=34 nend=162
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
Xref vrefp vrefn vcm vcmi kn_refs
* input: kn_indrv's 1 kOhm a side, amplitude stepped at cycle nsw
Vamp amp 0 PWL(0 {aover} {nsw*T} {aover} {nsw*T+1n} {anorm})
Bsp sp 0 v = 0.9 + v(amp)*sin(2*pi*fin*time)
Bsn sn 0 v = 0.9 - v(amp)*sin(2*pi*fin*time)
Rsp sp vinp 1k
Rsn sn vinn 1k
Xck clk kn_clkdrv per={T}
Vrstn rst_n 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd})
Vmode ringdown 0 0
Xmod vdd 0 clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout kn_modulator
Xctrl clk rst_n ringdown dout rst_int loop_en kick bit ctrl_cosim
.save v(clk) v(rst_int) v(dout) v(amp) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
* KLU, 2 ns step ceiling
.options klu
.control
set num_threads=1
* nend x T
tran 2n 8.1u
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
let cm1 = (v(xmod.out1p) + v(xmod.out1n))/2
let cm2 = (v(xmod.out2p) + v(xmod.out2n))/2
wrdata overload.txt v(clk) v(rst_int) v(dout) v(amp) v1 v2 cm1 cm2
.endc
.end
