kilonotch ring-down: loop opened, one kick, the resonator's pole fitted
.include ../circuit/kn_modulator.spice
.include ctrl_cosim.inc
.include sources.inc
.param T=50n
Vdd vdd 0 {vdd}
* bench current into kn_bias, drawn from the same supply so that power counts it
Iib vdd ibias 20u
* references through their buffers, decoupled at the pins
Xref vrefp vrefn vcm vcmi kn_refs
* inputs at vcm: the ring is the loop's own
Xin vinp vinn kn_indrv
* 20 MHz, 50 % duty, through a clock buffer; clk rises 0.7..0.9 ns after n*T (p1 = clk high)
Xck clk kn_clkdrv per={T}
* reset released 10 ns into cycle 0; ring-down mode
* reset pulse, released while clk is high
Vrstn rst_n 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd})
Vmode ringdown 0 {vdd}
Xmod vdd 0 clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout kn_modulator
Xctrl clk rst_n ringdown dout rst_int loop_en kick bit ctrl_cosim
.save v(clk) v(rst_int) v(kick) v(loop_en) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
+ v(xmod.sum1p) v(xmod.sum1n) v(xmod.sum2p) v(xmod.sum2n) i(Vdd)
* KLU, 2 ns step ceiling
.options klu
.control
set num_threads=1
tran 2n 2.8u
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
let cm1 = (v(xmod.sum1p) + v(xmod.sum1n))/2
let cm2 = (v(xmod.sum2p) + v(xmod.sum2n))/2
wrdata ringdown.txt v(clk) v(rst_int) v(kick) v1 v2 cm1 cm2
.endc
.end
